core balance point, vref forced through the output switch, x and y loaded by the calibration switches

.include $ROOT/spice/calsw.spice
.include $ROOT/spice/lvlup.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* CAL held low from the logic through the kit buffer and lvlup, so the loop is closed
vlow low_in 0 0
xbuf cal_l low_in dvdd 0 sg13g2_buf_1
xup cal_l cal calb dvdd avdd 0 lvlup

* VREF follows the swept source, so the keeper current that feeds it in use is left out

* op-amp output as a swept source behind 2 kohm, op-amp inputs as 300 fF
vvoa voa_src 0 1.2
rvoa voa_src voa 2k
cinp inp 0 300f
cinn inn 0 300f
xsw x y voa vref inp inn cal calb avdd 0 calsw
xcore vref x y 0 bgr_core
cvref vref 0 10p

.nodeset v(vref)=1.2 v(x)=0.62 v(y)=0.62
.option method=gear reltol=1e-4
.control
save vref x y
dc vvoa 1.0 1.4 2m
let dxy = v(x) - v(y)
meas dc vref_bal_v find v(vref) when dxy=0
meas dc x_bal_v find v(x) when dxy=0
.endc

.end
