.param tav0=20u tup=1m thold=2m tdown=3m avset=0 alset=2.0
.param td0=0 td1=1u td2=1 td3=2 dvset=0
.param vsrc=1.2 rsrc=1k tsrc=1n calhi=0
.param avtop={avset > 0 ? avset : vdd} avlow={alset > 0 ? alset : vdd} dvtop={dvset > 0 ? dvset : vddd}

* supplies, avdd ramp up, hold and ramp down, dvdd from its own pwl
vavdd vdd 0 dc {vdd} pwl(0 0 {tav0} 0 {tav0+tup} {avtop} {tav0+thold} {avtop} {tav0+tdown} {avlow})
vdvdd dvdd 0 dc {vddd} pwl(0 0 {td0+1n} 0 {td1} {dvtop} {td2} {dvtop} {td3} 0)
vsu vdd vddsu 0
vsud dvdd dvddsu 0

* bias with its other outputs on their loads
xbias ib iz ik ibs vdd 0 bias
vib vibhead ib 0
vibload vdd vibhead 1.1
viz iz 0 0.7
vik ik 0 1.2

xsu vrefsu ibs dvddsu cal rel vddsu 0 startup

* vref node and 10 pf, driven through rsrc
* The default source holds vref at 1.2 v, as the closed loop does after start-up, so the kicker is off
* while the thresholds and the supply current are measured. The core is left out: with vref held it only
* loads the source, and its 216 npn units took two thirds of each run. benches/startup_kick.sp adds it.
vkick vrefsu vref 0
cvref vref 0 10p
rvref vref vsrcn {rsrc}
vvref vsrcn 0 dc {vsrc} pwl(0 0 {tsrc} {vsrc})

* cal from a level shifter, 1 kohm source
vcal calsrc 0 dc {calhi*vdd}
rcal calsrc cal 1k

* rel into its level shifter and a logic input
xlv rel y yb dvdd vdd 0 lvldn
xin yin y dvdd 0 sg13g2_inv_1
cy y 0 5f
cyb yb 0 2f
cyin yin 0 2f

* gmin of 1e-11, 10 pA at 1 V against the 25 nA of the smallest branch, carried the ss_cold run past
* a stop at the bias npn at 2.29 ms, where the default of 1e-12 did not.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11
