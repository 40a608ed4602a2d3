trim dac steps in closed loop, every code

.include $ROOT/spice/opamp.spice
.include $ROOT/benches/open_loop.spice

.param tstair=30u fixed=0 fixcode=32 full=0 calin=0 ramp=0
.include $ROOT/benches/dac_setup.spice

.option method=gear reltol=1e-4
.control
save vref dvdd xloop.x xloop.y xloop.voa

* closed loop, every code, sampled at the end of its microsecond
tran 10n 94u
let offset = vector(64)
let k = 0
while k < 64
  let t_sample = 30.8u + k*1u
  meas tran level_x find v(xloop.x) at=$&t_sample
  meas tran level_y find v(xloop.y) at=$&t_sample
  let offset[k] = level_x - level_y
  let k = k + 1
end
meas tran dvdd_level find v(dvdd) at=29u
let step = offset[0,62] - offset[1,63]
let mean_step = (offset[0] - offset[63])/63
let lsb_mv = 1e3*vecmax(abs(step))
let lsb_min_mv = 1e3*vecmin(abs(step))
let range_up = abs(offset[32] - offset[63])
let range_down = abs(offset[0] - offset[32])
let range_mv = 1e3*range_up
if range_down lt range_up
  let range_mv = 1e3*range_down
end
let dnl_lsb = vecmax(abs(step/mean_step - 1))
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "range_mv = $&range_mv"
echo "dnl_lsb = $&dnl_lsb"

.endc

.end
