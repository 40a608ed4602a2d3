start-up block with the bias: rel with avdd held at 2.3 v, and the kicker against the core

.include $ROOT/benches/startup_setup.spice

* the core loads vref, which the kicker must lift from zero
xcore vref corex corey 0 bgr_core

.control
save v(vdd) v(dvdd) v(rel) v(y) v(vref) i(vsu) i(vsud) i(vkick)

* avdd held at 2.3 v
alterparam avset=2.3
alterparam alset=2.3
reset
tran 1u 2m 0 0.2u
let rel_low_v = vecmax(v(y)*(time gt 10u))
let rel_low_ana_v = vecmax(v(rel)*(time gt 20u))
echo "rel_low_v = $&rel_low_v"
echo "rel_low_ana_v = $&rel_low_ana_v"

* kicker against the core from zero, vref source at 0 v and 1.2 v, cal low and high
alterparam tup=10u
alterparam avset=0
alterparam alset=0
alterparam thold=1
alterparam tdown=2
alterparam td0=0
alterparam td1=1u
alterparam td2=1
alterparam td3=2
alterparam dvset=0
alterparam tav0=0
alterparam vsrc=0
alterparam rsrc=100k
reset
tran 10n 60u 0 20n
let kick_ua = i(vkick)[length(time)-1]*1e6
let vref_kick_v = v(vref)[length(time)-1]
echo "kick_ua = $&kick_ua"
echo "vref_kick_v = $&vref_kick_v"
alterparam vsrc=1.2
reset
tran 10n 60u 0 20n
let kick_src12_ua = i(vkick)[length(time)-1]*1e6
let vref_src12_v = v(vref)[length(time)-1]
echo "kick_src12_ua = $&kick_src12_ua"
echo "vref_src12_v = $&vref_src12_v"

* vref held at 1.2 v, so the kicker must be off
alterparam vsrc=1.2
alterparam rsrc=1k
reset
tran 10n 60u 0 20n
let vref_held_v = v(vref)[length(time)-1]
let kick_off_na = i(vkick)[length(time)-1]*1e9
echo "vref_held_v = $&vref_held_v"
echo "kick_off_na = $&kick_off_na"
alterparam vsrc=0.6
alterparam rsrc=100k
alterparam calhi=1
reset
tran 10n 60u 0 20n
let kick_cal_na = i(vkick)[length(time)-1]*1e9
echo "kick_cal_na = $&kick_cal_na"
.endc

.end
