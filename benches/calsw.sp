calibration switches, on-resistance, leakage and charge injection on the core

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* CAL from the logic through the kit buffer and lvlup, high from 2 us to 6 us
vcal cal_in 0 pwl(0 0 2u 0 2.002u {vddd} 6u {vddd} 6.002u 0)
xbuf cal_l cal_in dvdd 0 sg13g2_buf_1
xup cal_l cal calb dvdd avdd 0 lvlup
vhold hold_in 0 {vddd}
xbuf_h hold_l hold_in dvdd 0 sg13g2_buf_1
xup_h hold_l calh calbh dvdd avdd 0 lvlup
vlow low_in 0 0
xbuf_l low_l low_in dvdd 0 sg13g2_buf_1
xup_l low_l call calbl dvdd avdd 0 lvlup

* keeper as a kit mirror with the drain size of the bias output, on VREF at all times as in use, but from a
* fixed reference that does not follow the core over the corners, so VREF drifts while the loop is open
iref_k refk 0 0.96u
xmkd refk refk avdd avdd sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmk vref refk avdd avdd sg13_hv_pmos w=60u l=4u ng=12 ad=9p as=10.5p pd=63.6u ps=74.2u

* switches on the core, op-amp output as 1.215 V behind 2 kohm, op-amp inputs as 300 fF
xcore vref x y 0 bgr_core
cvref vref 0 10p
vvoa voa_src 0 1.215
rvoa voa_src voa 2k
cvoa voa 0 200f
cinp inp 0 300f
cinn inn 0 300f
xsw x y voa vref inp inn cal calb avdd 0 calsw

* on-resistance, 15 uA pushed from sources 1.5 V above the far side
vxr xr 0 0.8
vyr yr 0 0.8
vrr vrefr 0 1.2
vpr pr_src 0 2.3
vnr nr_src 0 2.3
vor or_src 0 2.7
rpr pr_src inpr 100k
rnr nr_src innr 100k
ror or_src voar 100k
xswr xr yr voar vrefr inpr innr cal calb avdd 0 calsw

* leakage at the open switches, calibration held with VOA at either rail and 50 mV between X and Y
vxl xl 0 0.80
vyl yl 0 0.75
vrl vrefl 0 1.2
vol0 voal0 0 0
vol1 voal1 0 {vdd}
xswl0 xl yl voal0 vrefl inpl0 innl0 calh calbh avdd 0 calsw
xswl1 xl yl voal1 vrefl inpl1 innl1 calh calbh avdd 0 calsw
cl0 inpl0 0 300f
cl1 innl0 0 300f
cl2 inpl1 0 300f
cl3 innl1 0 300f

* leakage in closed loop
vxc xc 0 0.80
vyc yc 0 0.75
vrc vrefc 0 1.2
voc voac 0 1.2
xswc xc yc voac vrefc inpc innc call calbl avdd 0 calsw
cl8 inpc 0 300f
cl9 innc 0 300f

.option method=gear reltol=1e-4
.control
save cal x y vref voa inp inn xsw.gx xsw.gy xsw.gs inpr innr voar i(vxr) i(vyr) i(vrr) i(vrl) i(vol0) i(vol1) i(vyl) i(vyc) i(vrc) i(voc)
tran 1n 9u

* on-resistance, closed loop at 1.9 us and calibration at 5.9 us
meas tran vp0 find v(inpr) at=1.9u
meas tran vn0 find v(innr) at=1.9u
meas tran vo0 find v(voar) at=1.9u
meas tran vp1 find v(inpr) at=5.9u
meas tran vn1 find v(innr) at=5.9u
let ron_inp_x_cl = (vp0 - 0.8) / ((2.3 - vp0) / 100k)
let ron_inn_y_cl = (vn0 - 0.8) / ((2.3 - vn0) / 100k)
let ron_voa_vref_cl = (vo0 - 1.2) / ((2.7 - vo0) / 100k)
let ron_inp_x_cal = (vp1 - 0.8) / ((2.3 - vp1) / 100k)
let ron_inn_x_cal = (vn1 - 0.8) / ((2.3 - vn1) / 100k)
let i_cl = (2.7 - vo0) / 100k * 1e6

* leakage, worst of each open switch
meas tran lk_out0 avg i(vol0) from=5u to=5.9u
meas tran lk_out1 avg i(vol1) from=5u to=5.9u
meas tran lk_y avg i(vyl) from=5u to=5.9u
let leak_out_na = 1e9 * ((abs(lk_out0) gt abs(lk_out1)) * abs(lk_out0) + (abs(lk_out0) le abs(lk_out1)) * abs(lk_out1))
let leak_inn_y_na = 1e9 * abs(lk_y)
meas tran lk_x avg i(vyc) from=1u to=1.9u
let leak_inn_x_na = 1e9 * abs(lk_x)

* break before make, the higher of the two switch gates at its lowest through each edge
let gx = v(xsw.gx)
let gy = v(xsw.gy)
let gs = v(xsw.gs)
let gate_low = (gx lt gy) * gx + (gx ge gy) * gy
let strong_low = (gx lt gs) * gx + (gx ge gs) * gs
meas tran bbm_rise max gate_low from=1.99u to=2.3u
meas tran bbm_fall max gate_low from=5.99u to=6.3u
meas tran bbm_strong max strong_low from=1.99u to=2.3u
let bbm_v = (bbm_rise gt bbm_fall) * bbm_rise + (bbm_rise le bbm_fall) * bbm_fall
let bbm_v = (bbm_v gt bbm_strong) * bbm_v + (bbm_v le bbm_strong) * bbm_strong

* ramp of the strong output switch's gate after the loop closes
meas tran gs_low min v(xsw.gs) from=5.99u to=9u
meas tran gs_up when v(xsw.gs)=2.0 rise=1 from=6u

* charge injection, a step before and after each edge with the drift taken out from a later window
* The keeper and core currents differ slightly, so VREF drifts while the loop is open.
meas tran cal_rise when v(cal)=1.5 rise=1
meas tran cal_fall when v(cal)=1.5 fall=1
let tr0 = cal_rise - 5n
let tr1 = cal_rise + 200n
let tr2 = cal_rise + 400n
let tf0 = cal_fall - 5n
let tf1 = gs_up + 300n
meas tran vr_r0 find v(vref) at=$&tr0
meas tran vr_r1 find v(vref) at=$&tr1
meas tran vr_r2 find v(vref) at=$&tr2
meas tran vr_f0 find v(vref) at=$&tf0
meas tran vr_f1 find v(vref) at=$&tf1
let drift = (vr_r2 - vr_r1) / 200n
let inj_vref_rise_mv = 1e3 * (vr_r1 - vr_r0 - drift * 205n)
let inj_vref_fall_mv = 1e3 * (vr_f1 - vr_f0)
let trw = cal_rise + 100n
let tfw = cal_fall + 100n
meas tran x_r0 find v(x) at=$&tr0
meas tran y_r0 find v(y) at=$&tr0
meas tran x_f0 find v(x) at=$&tf0
meas tran y_f0 find v(y) at=$&tf0
meas tran x_rmax max v(x) from=$&tr0 to=$&trw
meas tran x_rmin min v(x) from=$&tr0 to=$&trw
meas tran y_rmax max v(y) from=$&tr0 to=$&trw
meas tran y_rmin min v(y) from=$&tr0 to=$&trw
meas tran x_fmax max v(x) from=$&tf0 to=$&tfw
meas tran x_fmin min v(x) from=$&tf0 to=$&tfw
meas tran y_fmax max v(y) from=$&tf0 to=$&tfw
meas tran y_fmin min v(y) from=$&tf0 to=$&tfw
let a = x_rmax - x_r0
let b = x_r0 - x_rmin
let inj_x_rise_mv = 1e3 * ((a gt b) * a + (a le b) * b)
let a = y_rmax - y_r0
let b = y_r0 - y_rmin
let inj_y_rise_mv = 1e3 * ((a gt b) * a + (a le b) * b)
let a = x_fmax - x_f0
let b = x_f0 - x_fmin
let inj_x_fall_mv = 1e3 * ((a gt b) * a + (a le b) * b)
let a = y_fmax - y_f0
let b = y_f0 - y_fmin
let inj_y_fall_mv = 1e3 * ((a gt b) * a + (a le b) * b)

echo "calsw_ron_inp_x_cl = $&ron_inp_x_cl"
echo "calsw_ron_inn_y_cl = $&ron_inn_y_cl"
echo "calsw_ron_voa_vref_cl = $&ron_voa_vref_cl"
echo "calsw_ron_inp_x_cal = $&ron_inp_x_cal"
echo "calsw_ron_inn_x_cal = $&ron_inn_x_cal"
echo "calsw_ron_test_ua = $&i_cl"
echo "calsw_leak_out_na = $&leak_out_na"
echo "calsw_leak_inn_y_na = $&leak_inn_y_na"
echo "calsw_leak_inn_x_na = $&leak_inn_x_na"
echo "calsw_bbm_v = $&bbm_v"
let gs_ramp_us = (gs_up - cal_fall) * 1e6
echo "calsw_gs_ramp_us = $&gs_ramp_us"
echo "calsw_gs_low_v = $&gs_low"
echo "calsw_inj_vref_rise_mv = $&inj_vref_rise_mv"
echo "calsw_inj_vref_fall_mv = $&inj_vref_fall_mv"
let drift_mv_us = drift * 1e-3
echo "calsw_vref_drift_mv_per_us = $&drift_mv_us"
echo "calsw_inj_x_rise_mv = $&inj_x_rise_mv"
echo "calsw_inj_y_rise_mv = $&inj_y_rise_mv"
echo "calsw_inj_x_fall_mv = $&inj_x_fall_mv"
echo "calsw_inj_y_fall_mv = $&inj_y_fall_mv"
.endc
.end
