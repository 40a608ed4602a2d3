powerup of the reference on slow or late supplies, with the calibration logic acting

.include $ROOT/spice/opamp.spice
.include $ROOT/spice/bgr_ana.spice
.include $ROOT/benches/logic_io.spice

.model bgr_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bgr_cal"]
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

* both rails ramp in 1 ms unless the run sets other ramps and delays
.param tavdd=1m tdvdd=1m davdd=0 ddvdd=0 dclk=0
.include $ROOT/benches/powerup_setup.spice

.option method=gear reltol=1e-4 abstol=1e-11
.control
save vref avdd dvdd xana.x xana.y ready cal rel trim0 trim1 trim2 trim3 trim4 trim5
tran 0.1u 1.1m
meas tran dvdd_end find v(dvdd) at=1.09m
let hd = dvdd_end/2

meas tran rel_t when v(rel)=$&hd rise=1
meas tran cal_rise when v(cal)=$&hd rise=1
meas tran cal_fall when v(cal)=$&hd fall=1
meas tran ready_t when v(ready)=$&hd rise=1
meas tran avdd_at_rel find v(avdd) at=$&rel_t
meas tran dvdd_at_rel find v(dvdd) at=$&rel_t
meas tran vref_end avg v(vref) from=1.09m to=1.1m
let xy = v(xana.x) - v(xana.y)
meas tran xy_after avg xy from=1.09m to=1.1m

* ready must not rise before the search has ended
let ready_early = (ready_t lt cal_fall)

let rel_high = v(rel) gt hd
let n = length(rel_high)
let rel_now = rel_high[1,n-1]
let rel_was = rel_high[0,n-2]
let rel_falls = mean(rel_was gt rel_now)*(n-1)

let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($bit) at=1.099m
  let code = code + weight*(level gt hd)
  let weight = 2*weight
end

let vref_v = vref_end
let ready_us = ready_t*1e6
let rel_us = rel_t*1e6
let offset_after_mv = abs(xy_after)*1e3
echo "vref_v = $&vref_v"
echo "ready_us = $&ready_us"
echo "rel_us = $&rel_us"
echo "avdd_at_rel_v = $&avdd_at_rel"
echo "dvdd_at_rel_v = $&dvdd_at_rel"
echo "ready_early = $&ready_early"
echo "rel_falls = $&rel_falls"
echo "code = $&code"
echo "offset_after_mv = $&offset_after_mv"
.endc

.end
