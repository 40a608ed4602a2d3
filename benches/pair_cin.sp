input capacitance of the op-amp at INP, 1 MHz, with the drawn pair in its own op-amp

.include $ROOT/spice/opamp.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/bias.spice

vdd vdd 0 {vdd}

xbias ib iz ik ibs vdd 0 bias
vik ik 0 1.2
vibs ibs 0 0.6

* mid-scale code, loop closed, Cc in
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt0b t0b 0 {vdd}
vt1b t1b 0 {vdd}
vt2b t2b 0 {vdd}
vt3b t3b 0 {vdd}
vt4b t4b 0 {vdd}
vt5b t5b 0 0
vcal cal 0 0
vcalb calb 0 {vdd}
veq eq 0 0
veqb eqb 0 {vdd}

* INP at the core's level, and OUT fed back to INN at dc only, divided so that OUT sits at VREF
vinp inp 0 dc 0.62 ac 1
xoa inp inn out ib iz cal calb eq eqb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b vdd 0 opamp
cout out 0 10p
rtop out fb 580k
rbottom fb 0 620k
rdc fb inn 1g
cdc inn 0 1u

.nodeset v(out)=1.2 v(inn)=0.62

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
ac lin 1 1meg 1meg
let cin_ff = 1e15*imag(-i(vinp))/(2*pi*1e6)
let gin_us = 1e6*real(-i(vinp))
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
.endc

.end
