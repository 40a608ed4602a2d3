start-up block with the bias, avdd and dvdd thresholds, rel, kicker and supply current

.param tup=1m thold=2m tdown=3m avset=0 alset=2.0
.param td0=0 td1=1u td2=2m td3=3m dvset=0
.param vsrc=0 calhi=0
.param avtop={avset > 0 ? avset : vdd} avlow={alset > 0 ? alset : vdd} dvtop={dvset > 0 ? dvset : vddd}

* supplies, avdd ramp up, hold and ramp down, dvdd from its own pwl
vavdd vdd 0 dc {vdd} pwl(0 0 {tup} {avtop} {thold} {avtop} {tdown} {avlow})
vdvdd dvdd 0 dc {vddd} pwl(0 0 {td0} 0 {td1} {dvtop} {td2} {dvtop} {td3} 0)
vsu vdd vddsu 0
vsud dvdd dvddsu 0

* bias with its other outputs on their loads
xbias ib iz ik is ibs vdd 0 bias
vib vibhead ib 0
vibload vdd vibhead 1.1
viz iz 0 0.7
vik ik 0 1.2
vis is 0 1.2

xsu vrefsu ibs dvddsu cal rel vddsu 0 startup

* vref node, core and 10 pf, driven through 100 kohm
vkick vrefsu vref 0
xcore vref x y 0 bgr_core
cvref vref 0 10p
rvref vref vsrcn 100k
vvref vsrcn 0 dc {vsrc}

* cal from a level shifter, 1 kohm source
vcal calsrc 0 dc {calhi*vdd}
rcal calsrc cal 1k

* rel into its level shifter
xlv rel y yb dvdd vdd 0 lvldn
cy y 0 5f
cyb yb 0 2f

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vdd) v(dvdd) v(rel) v(vref) i(vsu) i(vsud) i(vkick) v(y) v(ibs) v(xsu.abad) v(xsu.dbad) v(xsu.bbad) v(xsu.por) v(xsu.top) v(xsu.tapa) v(xsu.kon) v(xsu.vkick) v(xsu.k1) v(xsu.k2) v(xsu.pb)

* avdd ramp up in 1 ms with dvdd present, hold, ramp down to 2.0 v
tran 1u 3m
wrdata /tmp/su_run1.txt v(vdd) v(dvdd) v(rel) v(y) v(ibs) v(xsu.abad) v(xsu.dbad) v(xsu.bbad) v(xsu.por) v(xsu.top) v(xsu.tapa) v(vref) i(vkick) i(vsu)
meas tran avdd_rise_v find v(vdd) when v(rel)=1.0 rise=1
meas tran avdd_fall_v find v(vdd) when v(rel)=1.0 fall=1
let rel_early_max_v = vecmax(v(rel)*(v(vdd) lt 2.3))
let hi = v(rel) gt 1.0
let n = length(hi)
let edges = hi[1,n-1] - hi[0,n-2]
let rel_rises = mean(edges gt 0)*(n-1)
let rel_falls = mean(edges lt 0)*(n-1)
meas tran idd_su_ua avg i(vsu) from=1.8m to=2m
meas tran idvdd_su_na avg i(vsud) from=1.8m to=2m
let idd_su_ua = -idd_su_ua*1e6
let idvdd_su_na = -idvdd_su_na*1e9
echo "avdd_rise_v = $&avdd_rise_v"
echo "avdd_fall_v = $&avdd_fall_v"
let avdd_hyst_mv = (avdd_rise_v - avdd_fall_v)*1000
echo "avdd_hyst_mv = $&avdd_hyst_mv"
echo "rel_early_max_v = $&rel_early_max_v"
echo "rel_rises = $&rel_rises"
echo "rel_falls = $&rel_falls"
echo "idd_su_ua = $&idd_su_ua"
echo "idvdd_su_na = $&idvdd_su_na"

* avdd held at 2.3 v
alterparam avset=2.3
alterparam alset=2.3
reset
tran 1u 2m
let rel_low_v = vecmax(v(rel))
echo "rel_low_v = $&rel_low_v"

* dvdd ramped slowly with avdd up
alterparam tup=10u
alterparam avset=0
alterparam alset=0
alterparam td0=0.1m
alterparam td1=1.1m
alterparam td2=1.3m
alterparam td3=2.3m
alterparam dvset=1.32
reset
tran 1u 2.4m
meas tran dvdd_rise_v find v(dvdd) when v(rel)=1.0 rise=1
meas tran dvdd_fall_v find v(dvdd) when v(rel)=1.0 fall=1
echo "dvdd_rise_v = $&dvdd_rise_v"
echo "dvdd_fall_v = $&dvdd_fall_v"
let dvdd_hyst_mv = (dvdd_rise_v - dvdd_fall_v)*1000
echo "dvdd_hyst_mv = $&dvdd_hyst_mv"

* kicker against the core, vref source at 0 v and 1.2 v, cal low and high
alterparam td0=0
alterparam td1=1u
alterparam td2=1
alterparam td3=2
alterparam dvset=0
alterparam thold=1
alterparam tdown=2
reset
tran 0.1u 60u
wrdata /tmp/su_kick1.txt v(vdd) v(vref) i(vkick) v(xsu.kon) v(xsu.vkick) v(xsu.k1) v(xsu.k2) v(xsu.top) v(ibs) v(xsu.pb)
let kick_ua = i(vkick)[length(time)-1]*1e6
echo "kick_ua = $&kick_ua"
alterparam vsrc=1.2
reset
tran 0.1u 60u
wrdata /tmp/su_kick2.txt v(vdd) v(vref) i(vkick) v(xsu.kon) v(xsu.vkick) v(xsu.k1) v(xsu.k2) v(xsu.top) v(ibs) v(xsu.pb)
let kick_src12_ua = i(vkick)[length(time)-1]*1e6
let vref_src12_v = v(vref)[length(time)-1]
echo "kick_src12_ua = $&kick_src12_ua"
echo "vref_src12_v = $&vref_src12_v"

* source raised until vref sits at 1.2 v, so the kicker must be off
alterparam vsrc=2.35
reset
tran 0.1u 60u
wrdata /tmp/su_kick3.txt v(vdd) v(vref) i(vkick) v(xsu.kon) v(xsu.vkick) v(xsu.k1) v(xsu.k2) v(xsu.top) v(ibs) v(xsu.pb)
let vref_held_v = v(vref)[length(time)-1]
let kick_off_na = i(vkick)[length(time)-1]*1e9
echo "vref_held_v = $&vref_held_v"
echo "kick_off_na = $&kick_off_na"
alterparam vsrc=0
alterparam calhi=1
reset
tran 0.1u 60u
wrdata /tmp/su_kick4.txt v(vdd) v(vref) i(vkick) v(xsu.kon) v(xsu.vkick) v(xsu.k1) v(xsu.k2) v(xsu.top) v(ibs) v(xsu.pb)
let kick_cal_na = i(vkick)[length(time)-1]*1e9
echo "kick_cal_na = $&kick_cal_na"
.endc

.end
