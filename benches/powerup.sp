powerup of the reference with the calibration logic acting

.include $ROOT/spice/opamp.spice
.include $ROOT/spice/bgr_ana.spice
.include $ROOT/benches/logic_io.spice

.model bgr_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bgr_cal"]
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

* supplies ramp together in 10 us
.param tavdd=10u tdvdd=10u davdd=0 ddvdd=0 dclk=0
.include $ROOT/benches/powerup_setup.spice

.option method=gear reltol=1e-4 abstol=1e-11
.control
save vref dvdd xana.x xana.y ready cal rel trim0 trim1 trim2 trim3 trim4 trim5 i(vavdd) i(vdvdd)
tran 50n 50u
meas tran dvdd_end find v(dvdd) at=49u
let hd = dvdd_end/2

meas tran ready_t when v(ready)=$&hd rise=1
meas tran cal_rise when v(cal)=$&hd rise=1
meas tran cal_fall when v(cal)=$&hd fall=1
let before_from = cal_rise - 1u
let xy = v(xana.x) - v(xana.y)
let after_from = 45u
meas tran xy_before avg xy from=$&before_from to=$&cal_rise
meas tran xy_after avg xy from=$&after_from to=50u
meas tran vref_end avg v(vref) from=$&after_from to=50u
meas tran vref_at_ready find v(vref) at=$&ready_t
meas tran vref_cal_min min v(vref) from=$&cal_rise to=$&cal_fall
meas tran i_avdd avg i(vavdd) from=$&after_from to=50u
meas tran i_dvdd avg i(vdvdd) from=$&after_from to=50u

* trial codes, sampled in the middle of each bit
let k = 0
while k < 7
  let t_sample = cal_rise + 2u*k + 1.5u
  let code_k = 0
  let weight = 1
  foreach bit trim0 trim1 trim2 trim3 trim4 trim5
    meas tran level find v($bit) at=$&t_sample
    let code_k = code_k + weight*(level gt hd)
    let weight = 2*weight
  end
  echo "code_at_bit_$&k = $&code_k"
  let k = k + 1
end

* final code
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($bit) at=49.9u
  let code = code + weight*(level gt hd)
  let weight = 2*weight
end

* rel falls counted over the whole run
let rel_high = v(rel) gt hd
let n = length(rel_high)
let rel_now = rel_high[1,n-1]
let rel_was = rel_high[0,n-2]
let rel_falls = mean(rel_was gt rel_now)*(n-1)

let vref_v = vref_end
let ready_us = ready_t*1e6
let ready_error_mv = abs(vref_at_ready - vref_end)*1e3
let offset_before_mv = xy_before*1e3
let offset_after_mv = abs(xy_after)*1e3
let idd_ua = -(i_avdd + i_dvdd)*1e6
let vref_cal_min_v = vref_cal_min
echo "vref_v = $&vref_v"
echo "ready_us = $&ready_us"
echo "ready_error_mv = $&ready_error_mv"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "idd_ua = $&idd_ua"
echo "code = $&code"
echo "vref_cal_min_v = $&vref_cal_min_v"
echo "rel_falls = $&rel_falls"
let vref_cal_drop_mv = abs(vref_end - vref_cal_min)*1e3
echo "vref_cal_drop_mv = $&vref_cal_drop_mv"
.endc

.end
