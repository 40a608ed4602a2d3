core top node and vref against temperature at mid-scale

.include $ROOT/spice/opamp.spice
.include $ROOT/spice/bgr_ana.spice
.include $ROOT/benches/static_io.spice

vcode code 0 32
vcalin calin 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xana avdd dvdd 0 vref rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb bgr_ana
xio code calin trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb dvdd 0 static_io
cload vref 0 10p

.nodeset v(vref)=1.2 v(xana.x)=0.62 v(xana.y)=0.62
.option method=gear reltol=1e-4 rshunt=1e12

* Both sweeps start at 25 c, since a cold start from the nodeset found no operating point at -40 c
* with the passives at their corners against the transistors.
.control
save vref xana.xcore.c xana.x xana.y
dc temp 25 125 5
print v(xana.xcore.c) v(vref) v(xana.x,xana.y)
meas dc vc_room find v(xana.xcore.c) at=27
meas dc vc_hot find v(xana.xcore.c) at=125
meas dc vref_room find v(vref) at=27
meas dc vref_hot find v(vref) at=125
dc temp 25 -40 -5
print v(xana.xcore.c) v(vref) v(xana.x,xana.y)
meas dc vc_cold find v(xana.xcore.c) at=-40
meas dc vref_cold find v(vref) at=-40
.endc

.end
