* the whole reference with the logic in d_cosim, on supply ramps and delays that the deck sets
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/bgr_ana.spice
.include $ROOT/benches/logic_io.spice

.model bgr_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bgr_cal"]
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model logic_start adc_bridge(in_low={0.25*vddd} in_high={0.75*vddd} rise_delay=1n fall_delay=1n)
.model logic_unknown_at_start d_or(rise_delay=1p fall_delay=1p)

* supplies, each ramp after its own delay
vavdd avdd_src 0 pwl(0 0 {davdd + 1n} 0 {davdd + tavdd} {vdd})
vdvdd dvdd_src 0 pwl(0 0 {ddvdd + 1n} 0 {ddvdd + tdvdd} {vddd})
ravdd avdd_src avdd 1
rdvdd dvdd_src dvdd 1

* 1 MHz clock from the chip
vclk clk_src 0 pulse(0 {vddd} {dclk + 0.5u} 2n 2n 498n 1u)
rclk clk_src clk 200
cclk clk 0 10f

xana avdd dvdd 0 vref rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb bgr_ana
xlogic clk rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb ready dvdd 0 logic_io
cload vref 0 10p
cready ready 0 50f

* A 1 Tohm shunt on every node keeps the matrix regular while the start-up's hysteresis switch floats, which
* stopped one powerup at ff, -40 C with 'Timestep too small'.
* gmin of 1e-11 carried the powerup at ff_hot, 125 C, sample 2 past a stop at the bias npn at 9 us
* of the supply ramp, where the default of 1e-12 did not; it is 10 pA at 1 V.
.option method=gear reltol=1e-4 abstol=1e-11 klu rshunt=1e12 gmin=1e-11
.csparam tstop={tstop}
.csparam tstep={tstep}
.control
save vref avdd dvdd xana.x xana.y ready cal rel trim0 trim1 trim2 trim3 trim4 trim5 i(vavdd) i(vdvdd)
tran $&tstep $&tstop
let t_level = tstop - 1u
let after_from = tstop - 5u
meas tran dvdd_end find v(dvdd) at=$&t_level
let hd = dvdd_end/2

meas tran rel_t when v(rel)=$&hd rise=1
meas tran ready_t when v(ready)=$&hd rise=1
meas tran cal_rise when v(cal)=$&hd rise=1
meas tran cal_fall when v(cal)=$&hd fall=1
meas tran avdd_at_rel find v(avdd) at=$&rel_t
meas tran dvdd_at_rel find v(dvdd) at=$&rel_t
let before_from = cal_rise - 1u
let xy = v(xana.x) - v(xana.y)
meas tran xy_before avg xy from=$&before_from to=$&cal_rise
meas tran xy_after avg xy from=$&after_from to=$&tstop
meas tran vref_end avg v(vref) from=$&after_from to=$&tstop
meas tran vref_at_ready find v(vref) at=$&ready_t
meas tran vref_cal_min min v(vref) from=$&cal_rise to=$&cal_fall
let cal_end = cal_fall + 2u
meas tran vref_cal_low min v(vref) from=$&cal_rise to=$&cal_end
meas tran vref_cal_high max v(vref) from=$&cal_rise to=$&cal_end
meas tran i_avdd avg i(vavdd) from=$&after_from to=$&tstop
meas tran i_dvdd avg i(vdvdd) from=$&after_from to=$&tstop

* trial codes, sampled in the middle of each three-clock bit, and the final code
let k = 0
while k < 8
  let t_sample = cal_rise + 3u*k + 1.5u
  if k eq 7
    let t_sample = tstop - 0.1u
  end
  let code_k = 0
  let weight = 1
  foreach bit trim0 trim1 trim2 trim3 trim4 trim5
    meas tran level find v($bit) at=$&t_sample
    let code_k = code_k + weight*(level gt hd)
    let weight = 2*weight
  end
  if k lt 7
    echo "code_at_bit_$&k = $&code_k"
  end
  let k = k + 1
end
let code = code_k

* rel falls counted over the whole run
let rel_high = v(rel) gt hd
let n = length(rel_high)
let rel_now = rel_high[1,n-1]
let rel_was = rel_high[0,n-2]
let rel_falls = mean(rel_was gt rel_now)*(n-1)

* ready must not rise before the search has ended
let ready_early = (ready_t lt cal_fall)

let vref_v = vref_end
let ready_us = ready_t*1e6
let rel_us = rel_t*1e6
let ready_error_mv = abs(vref_at_ready - vref_end)*1e3
let offset_before_mv = xy_before*1e3
let offset_after_mv = abs(xy_after)*1e3
let idd_ua = -(i_avdd + i_dvdd)*1e6
let vref_cal_min_v = vref_cal_min
let vref_cal_drop_mv = abs(vref_end - vref_cal_min)*1e3
let cal_up = abs(vref_cal_high - vref_end)
let cal_down = abs(vref_end - vref_cal_low)
let vref_cal_excursion_mv = 1e3*cal_up
if cal_down gt cal_up
  let vref_cal_excursion_mv = 1e3*cal_down
end
echo "vref_v = $&vref_v"
echo "ready_us = $&ready_us"
echo "ready_error_mv = $&ready_error_mv"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "idd_ua = $&idd_ua"
echo "code = $&code"
echo "vref_cal_min_v = $&vref_cal_min_v"
echo "vref_cal_drop_mv = $&vref_cal_drop_mv"
echo "vref_cal_excursion_mv = $&vref_cal_excursion_mv"
echo "rel_falls = $&rel_falls"
echo "rel_us = $&rel_us"
echo "avdd_at_rel_v = $&avdd_at_rel"
echo "dvdd_at_rel_v = $&dvdd_at_rel"
echo "ready_early = $&ready_early"
.endc
