reference loop gain by tian's method, broken at vref with 10 pf

.include $ROOT/spice/opamp.spice
.include $ROOT/benches/open_loop.spice
.include $ROOT/benches/static_io.spice

vcode code 0 32
vcalin calin 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
xloop avdd dvdd 0 vref vref_sw inn inn trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb open_loop
xio code calin trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb dvdd 0 static_io
cload vref 0 10p

* probe with its load side at vref
vprobe vref vref_sw dc 0 ac 0
iprobe 0 vref dc 0 ac 0

.nodeset v(vref)=1.2 v(xloop.x)=0.62 v(xloop.y)=0.62
.option method=gear reltol=1e-4
.control
save vref i(vprobe)
alter vprobe ac = 1
ac dec 20 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg
let loop_gain = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(vref)-ac1.v(vref)*ac2.i(vprobe))+ac1.v(vref)+ac2.i(vprobe)))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac gain_1k_db find gain_db at=1k
meas ac gain_dc_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=$&ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
.endc

.end
