trim dac steps in closed loop, every code

.include $ROOT/spice/opamp.spice
.include $ROOT/benches/open_loop.spice

* code 0 is held 5 us after the jump from mid-scale, so that the loop settles before the count
* A bench offset follows the code (track), as the op-amp's own offset does in use, so that the loop runs
* near zero net offset at every code; the DAC's own offset at code k is X - Y less that bench offset.
.param tstair=30u tfirst=5u fixed=0 fixcode=32 full=0 calin=0 decide=0 vbase=0 vq=0 servo=0
.param track=1 trackstep=0.59m
.include $ROOT/benches/dac_setup.spice

.option method=gear reltol=1e-4
.control
save vref dvdd xloop.x xloop.y xloop.voa inn_track inn_servo

* closed loop, every code, sampled at the end of its microsecond
* Steps of at most 20 ns: with 10 ns a run took a fifth longer, and the largest step moved by 2.4 uV at most.
tran 10n 98u 0 20n
let offset = vector(64)
let k = 0
while k < 64
  let t_sample = 34.8u + k*1u
  meas tran level_x find v(xloop.x) at=$&t_sample
  meas tran level_y find v(xloop.y) at=$&t_sample
  meas tran level_track find v(inn_track) at=$&t_sample
  meas tran level_servo find v(inn_servo) at=$&t_sample
  let offset[k] = level_x - level_y - (level_track - level_servo)
  let k = k + 1
end
let step = offset[0,62] - offset[1,63]
let mean_step = (offset[0] - offset[63])/63
let lsb_mv = 1e3*vecmax(abs(step))
let lsb_min_mv = 1e3*vecmin(abs(step))
let lsb_mean_mv = 1e3*mean_step
let step_ratio = vecmax(abs(step))/mean_step
let range_up = abs(offset[32] - offset[63])
let range_down = abs(offset[0] - offset[32])
let range_mv = 1e3*range_up
if range_down lt range_up
  let range_mv = 1e3*range_down
end
let dnl_lsb = vecmax(abs(step/mean_step - 1))
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "lsb_mean_mv = $&lsb_mean_mv"
echo "step_ratio = $&step_ratio"
echo "range_mv = $&range_mv"
echo "dnl_lsb = $&dnl_lsb"

.endc

.end
