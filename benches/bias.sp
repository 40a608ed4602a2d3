bias currents into their loads, match of the keeper ik to the core, iz times r_s, start-up

vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias ib iz ik ibs vdd 0 bias

* loads at their operating points
vib vibhead ib 0
vibload vdd vibhead 1.1
viz iz 0 0.7
vibs ibs 0 0.7

* ik feeds VREF at all times, so its load is a source at VREF
vik ik 0 1.2
.param ramp=10u

* core at VREF = 1.2 V for its own current
vref vref 0 1.2
xcore vref x y 0 bgr_core

* copy of r_s for its own resistance
xrcopy rcopy 0 0 rppd w=0.5u l=114u b=0
vrcopy rcopy 0 0.1

.option method=gear reltol=1e-4
.control
save i(vdd) i(vib) i(viz) i(vibs) i(vik) i(vref) v(vdd)

* start-up on a 10 us ramp
tran 20n 40u
let tend = 40u
let ib_end = i(vib)[length(time)-1]
let iz_end = i(viz)[length(time)-1]
let ibs_end = i(vibs)[length(time)-1]
let ik_end = i(vik)[length(time)-1]
let late = (i(vib) lt 0.9*ib_end) + (i(viz) lt 0.9*iz_end) + (i(vibs) lt 0.9*ibs_end) + (i(vik) lt 0.9*ik_end)
let start_10us_us = vecmax(time*(late gt 0))*1e6
echo "start_10us_us = $&start_10us_us"

* start-up on a 1 ms ramp
alterparam ramp=1m
reset
tran 1u 1.2m
let ib_end = i(vib)[length(time)-1]
let iz_end = i(viz)[length(time)-1]
let ibs_end = i(vibs)[length(time)-1]
let ik_end = i(vik)[length(time)-1]
let late = (i(vib) lt 0.9*ib_end) + (i(viz) lt 0.9*iz_end) + (i(vibs) lt 0.9*ibs_end) + (i(vik) lt 0.9*ik_end)
let tlate = vecmax(time*(late gt 0))
let start_1ms_us = tlate*1e6
let start_1ms_avdd_v = tlate/1m*v(vdd)[length(time)-1]
echo "start_1ms_us = $&start_1ms_us"
echo "start_1ms_avdd_v = $&start_1ms_avdd_v"

* currents at the end of a 10 us ramp
alterparam ramp=10u
reset
tran 10n 40u
let n = length(time)-1
let ib_ua = i(vib)[n]*1e6
let iz_ua = i(viz)[n]*1e6
let ibs_ua = i(vibs)[n]*1e6
let ik_ua = i(vik)[n]*1e6
let core_ua = -i(vref)[n]*1e6
let ik_match_pct = 100*(ik_ua/core_ua - 1)
let bias_idd_ua = -(i(vdd)[n] + i(vik)[n])*1e6
echo "ib_ua = $&ib_ua"
echo "iz_ua = $&iz_ua"
echo "ibs_ua = $&ibs_ua"
echo "ik_ua = $&ik_ua"
echo "core_ua = $&core_ua"
echo "ik_match_pct = $&ik_match_pct"
echo "bias_idd_ua = $&bias_idd_ua"

* match and iz r_s across temperature
option temp=-40
op
let kerr = 100*(i(vik)/i(vref)*(-1) - 1)
let izrs = i(viz)*0.1/(-i(vrcopy))
set kerr_cold = $&kerr
set izrs_cold = $&izrs
option temp=27
op
let kerr = 100*(i(vik)/i(vref)*(-1) - 1)
let izrs = i(viz)*0.1/(-i(vrcopy))
set kerr_room = $&kerr
set izrs_room = $&izrs
option temp=125
op
let kerr = 100*(i(vik)/i(vref)*(-1) - 1)
let izrs = i(viz)*0.1/(-i(vrcopy))
set kerr_hot = $&kerr
set izrs_hot = $&izrs
let errs = vector(3)
let errs[0] = $kerr_cold
let errs[1] = $kerr_room
let errs[2] = $kerr_hot
let izrs_all = vector(3)
let izrs_all[0] = $izrs_cold
let izrs_all[1] = $izrs_room
let izrs_all[2] = $izrs_hot
let ik_match_cold_pct = errs[0]
let ik_match_room_pct = errs[1]
let ik_match_hot_pct = errs[2]
let match_worst_pct = vecmax(abs(errs))
let iz_rs_mv = izrs_all[1]*1e3
let iz_rs_drift_pct = 100*(vecmax(izrs_all) - vecmin(izrs_all))/mean(izrs_all)
echo "ik_match_cold_pct = $&ik_match_cold_pct"
echo "ik_match_room_pct = $&ik_match_room_pct"
echo "ik_match_hot_pct = $&ik_match_hot_pct"
echo "match_worst_pct = $&match_worst_pct"
echo "iz_rs_mv = $&iz_rs_mv"
echo "iz_rs_drift_pct = $&iz_rs_drift_pct"
.endc

.end
