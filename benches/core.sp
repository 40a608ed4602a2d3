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
.option method=gear reltol=1e-5 rshunt=1e12

* One sweep up from -40 C. At reltol 1e-4 no operating point was found at -40 C with the passives at
* their corners against the transistors, as in the held-code sweep (doc/design_notes.rst).
.control
save vref xana.xcore.c xana.x xana.y
dc temp -40 125 5
print v(xana.xcore.c) v(vref) v(xana.x,xana.y)
meas dc vc_cold find v(xana.xcore.c) at=-40
meas dc vc_room find v(xana.xcore.c) at=27
meas dc vc_hot find v(xana.xcore.c) at=125
meas dc vref_cold find v(vref) at=-40
meas dc vref_room find v(vref) at=27
meas dc vref_hot find v(vref) at=125
.endc

.end
