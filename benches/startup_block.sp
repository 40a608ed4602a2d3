start-up block with the bias: avdd and dvdd thresholds, rel and supply current

.include $ROOT/benches/startup_setup.spice

.control
save v(vdd) v(dvdd) v(rel) v(y) v(vref) i(vsu) i(vsud) i(vkick)

* avdd ramp up in 1 ms with dvdd present, hold, ramp down to 2.0 v
* The max step keeps the npn models converging through the edges of rel.
tran 1u 3.02m 0 0.2u
meas tran avdd_rise_v find v(vdd) when v(rel)=1.0 rise=1
meas tran avdd_fall_v find v(vdd) when v(rel)=1.0 fall=1
let ramp_up = time lt 1.02m
let low = ramp_up*(v(vdd) lt 2.3)
let float = low*(time gt 10u)
let rel_early_max_v = vecmax(v(y)*float)
let rel_float_v = vecmax(v(rel)*float)
let hi = v(rel) gt 1.0
let n = length(hi)
let edges = hi[1,n-1] - hi[0,n-2]
let held = (time[1,n-1] gt 1.02m)*(time[1,n-1] lt 2.02m)
let rel_rises = mean(edges gt 0)*(n-1)
let rel_falls = mean((edges lt 0)*held)*(n-1)
meas tran idd_su_ua avg i(vsu) from=1.8m to=2m
meas tran idvdd_su_na avg i(vsud) from=1.8m to=2m
let idd_su_ua = -idd_su_ua*1e6
let idvdd_su_na = -idvdd_su_na*1e9
echo "avdd_rise_v = $&avdd_rise_v"
echo "avdd_fall_v = $&avdd_fall_v"
set avdd_rise = "$&avdd_rise_v"
let avdd_hyst_mv = (avdd_rise_v - avdd_fall_v)*1000
echo "avdd_hyst_mv = $&avdd_hyst_mv"
echo "rel_early_max_v = $&rel_early_max_v"
echo "rel_float_v = $&rel_float_v"
echo "rel_rises = $&rel_rises"
echo "rel_falls = $&rel_falls"
echo "idd_su_ua = $&idd_su_ua"
echo "idvdd_su_na = $&idvdd_su_na"

* avdd ramp of 10 us, dvdd present
* The 60 us runs take steps of at most 20 ns: with 5 ns they cost 44 % more and gave the same rows.
alterparam tup=10u
alterparam avset=0
alterparam alset=0
alterparam thold=1
alterparam tdown=2
reset
tran 10n 60u 0 20n
meas tran t_avdd when v(vdd)=$avdd_rise rise=1
meas tran t_rel when v(rel)=1.0 rise=1
let rel_delay_us = (t_rel - t_avdd)*1e6
echo "rel_delay_us = $&rel_delay_us"

* dvdd ramped slowly with avdd up
alterparam td0=0.1m
alterparam td1=1.1m
alterparam td2=1.3m
alterparam td3=2.3m
alterparam dvset=1.32
reset
tran 1u 2.4m 0 0.2u
meas tran dvdd_rise_v find v(dvdd) when v(rel)=1.0 rise=1
meas tran dvdd_fall_v find v(dvdd) when v(rel)=1.0 fall=1
echo "dvdd_rise_v = $&dvdd_rise_v"
echo "dvdd_fall_v = $&dvdd_fall_v"
let dvdd_hyst_mv = (dvdd_rise_v - dvdd_fall_v)*1000
echo "dvdd_hyst_mv = $&dvdd_hyst_mv"
.endc

.end
