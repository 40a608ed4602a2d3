self-biased start-up on a 1 ms supply ramp with the code held at mid-scale

.include $ROOT/spice/opamp.spice
.include $ROOT/spice/bgr_ana.spice
.include $ROOT/benches/static_io.spice

vcode code 0 32
vcalin calin 0 0
vavdd avdd_src 0 pwl(0 0 1m {vdd})
vdvdd dvdd_src 0 pwl(0 0 1m {vddd})
ravdd avdd_src avdd 1
rdvdd dvdd_src dvdd 1
xana avdd dvdd 0 vref rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb bgr_ana
xio code calin trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb dvdd 0 static_io
cload vref 0 10p
crel rel 0 10f

.option method=gear reltol=1e-4
.control
save vref rel avdd dvdd
tran 0.1u 1.2m
meas tran vref_end avg v(vref) from=1.15m to=1.2m
let window = 0.01*vref_end
let low_edge = vref_end - window
meas tran start_t when v(vref)=$&low_edge cross=last
meas tran rel_end find v(rel) at=1.2m
meas tran dvdd_end find v(dvdd) at=1.2m
let vref_v = vref_end
let start_us = start_t*1e6
echo "vref_v = $&vref_v"
echo "start_us = $&start_us"
echo "rel_end_v = $&rel_end"

* avdd held at 2.3 v, below the monitor's falling threshold
alter @vavdd[pwl] = [ 0 0 20u 2.3 ]
alter @vdvdd[pwl] = [ 0 0 20u $&dvdd_end ]
tran 0.1u 200u
meas tran rel_low_v max v(rel) from=100u to=200u
meas tran vref_low_v find v(vref) at=200u
.endc

.end
