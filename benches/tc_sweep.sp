vref against temperature with the trim code held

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
* Both sweeps start at 20 C, near the powerup that gave the code, and run outward: an operating point found
* at -40 C failed on some mismatch samples. The shunt on every node keeps the start-up's floating switch from
* making the matrix singular, as in the powerup.
.control
save vref
dc temp 20 125 15
wrdata $SWEEP_UP vref
dc temp 20 -40 -15
wrdata $SWEEP_DOWN vref
.endc

.end
