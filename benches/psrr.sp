supply rejection from avdd to vref at mid-scale

.include $ROOT/spice/opamp.spice
.include $ROOT/spice/bgr_ana.spice
.include $ROOT/benches/static_io.spice

vcode code 0 32
vcalin calin 0 0
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {vddd}
xana avdd dvdd 0 vref rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb bgr_ana
xio code calin trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb dvdd 0 static_io
cload vref 0 10p

.nodeset v(vref)=1.2 v(xana.x)=0.62 v(xana.y)=0.62
.option method=gear reltol=1e-4
.control
save vref
op
print v(vref)
ac dec 20 10 100meg
let rejection = -db(v(vref))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_min_db min rejection from=10 to=100meg
.endc

.end
