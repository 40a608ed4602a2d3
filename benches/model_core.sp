core with VREF forced, over temperature, x and y loaded by the calibration switches

* CAL held low from the logic through the kit buffer and lvlup, so the switches stand as in the closed loop
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vlow low_in 0 0
xbuf cal_l low_in dvdd 0 sg13g2_buf_1
xup cal_l cal calb dvdd avdd 0 lvlup

* op-amp inputs as 300 fF, its output joined to VREF
vvref vref 0 1.2
cinp inp 0 300f
cinn inn 0 300f
xsw x y vref vref inp inn cal calb avdd 0 calsw
xcore vref x y 0 bgr_core

* tight tolerance, since X - Y is read to a microvolt on nodes near 0.6 V
.option reltol=1e-5
.control
save vref x y
$CORE_RUNS
.endc

.end
