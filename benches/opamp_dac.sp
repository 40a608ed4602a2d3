trim dac in closed loop, all 64 codes, the half step and the drift of the step over temperature

.include $ROOT/spice/opamp.spice

vdd vdd 0 {vdd}

* the keeper ik feeds VREF, as in use
xbias ib iz vref ibs vdd 0 bias
vibs ibs 0 0.6

* code bits at AVDD levels, decoded from the swept code so that one dc sweep visits every code
vcode code 0 32
bt0 t0 0 v={vdd}*(floor(floor(v(code) + 0.5)/1) - 2*floor(floor(v(code) + 0.5)/2))
bt1 t1 0 v={vdd}*(floor(floor(v(code) + 0.5)/2) - 2*floor(floor(v(code) + 0.5)/4))
bt2 t2 0 v={vdd}*(floor(floor(v(code) + 0.5)/4) - 2*floor(floor(v(code) + 0.5)/8))
bt3 t3 0 v={vdd}*(floor(floor(v(code) + 0.5)/8) - 2*floor(floor(v(code) + 0.5)/16))
bt4 t4 0 v={vdd}*(floor(floor(v(code) + 0.5)/16) - 2*floor(floor(v(code) + 0.5)/32))
bt5 t5 0 v={vdd}*(floor(floor(v(code) + 0.5)/32) - 2*floor(floor(v(code) + 0.5)/64))
bt0b t0b 0 v={vdd} - v(t0)
bt1b t1b 0 v={vdd} - v(t1)
bt2b t2b 0 v={vdd} - v(t2)
bt3b t3b 0 v={vdd} - v(t3)
bt4b t4b 0 v={vdd} - v(t4)
bt5b t5b 0 v={vdd} - v(t5)

* CAL only moves the half step and takes Cc out, so the dc loop stays valid with it high
vcal cal 0 0
vcalb calb 0 {vdd}
veq eq 0 0
veqb eqb 0 {vdd}

xoa x y out ib iz cal calb eq eqb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b vdd 0 opamp
rsw out vref 1k
cvref vref 0 10p
xcore vref x y 0 bgr_core

.nodeset v(x)=0.62 v(y)=0.62 v(vref)=1.2 v(out)=1.215 v(xcore.c)=0.8
.nodeset v(ib)={vdd-0.83} v(iz)=0.51 v(xoa.d1)=0.65 v(xoa.d2)=0.66 v(xoa.s)=1.815 v(xoa.n3)=0.177 v(xoa.n4)=0.177 v(xoa.vbc)=0.9

.control
dc vcode 0 63 1
let offset_by_code = (v(x) - v(y))*1e3
let vref_by_code = v(vref)

* a higher code must lower the offset and raise VREF
let steps = offset_by_code[0,62] - offset_by_code[1,63]
let lsb_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let lsb_mean_mv = (offset_by_code[0] - offset_by_code[63])/63
let null_mv = (offset_by_code[31] + offset_by_code[32])/2
let range_low_mv = offset_by_code[0] - null_mv
let range_high_mv = null_mv - offset_by_code[63]
let range_mv = min(range_low_mv, range_high_mv)
let range_from_32_mv = min(offset_by_code[0] - offset_by_code[32], offset_by_code[32] - offset_by_code[63])
let vref_step_mv = (vref_by_code[63] - vref_by_code[0])*1e3/63
let vref_min_v = vecmin(vref_by_code)
let offset_32_mv = offset_by_code[32]
echo "lsb_mv = $&lsb_mv"
echo "step_min_mv = $&step_min_mv"
echo "lsb_mean_mv = $&lsb_mean_mv"
echo "range_mv = $&range_mv"
echo "range_from_32_mv = $&range_from_32_mv"
echo "null_offset_mv = $&null_mv"
echo "offset_32_mv = $&offset_32_mv"
echo "vref_step_mv = $&vref_step_mv"
echo "vref_min_v = $&vref_min_v"
set offset_32 = $&offset_32_mv
set lsb_mean = $&lsb_mean_mv

* half step at mid-scale
* AVDD is kept as a control variable, since a vector is lost with the plot of the next sweep
let avdd_v = v(vdd)[0]
set avdd = $&avdd_v
alter vcal dc = $avdd
alter vcalb dc = 0
dc vcode 32 32 1
let offset_h = (v(x) - v(y))*1e3
let h_step_mv = offset_h - $offset_32
let h_step_lsb = h_step_mv/$lsb_mean
echo "offset_32_h_mv = $&offset_h"
echo "h_step_mv = $&h_step_mv"
echo "h_step_lsb = $&h_step_lsb"
alter vcal dc = 0
alter vcalb dc = $avdd

* mean step at both ends of the temperature range and at room temperature
dc vcode 0 63 63 temp -40 125 165
let span = (v(x) - v(y))*1e3
let lsb_cold_mv = (span[0] - span[1])/63
let lsb_hot_mv = (span[2] - span[3])/63
set lsb_cold = $&lsb_cold_mv
set lsb_hot = $&lsb_hot_mv
dc vcode 0 63 63 temp 27 27 1
let span = (v(x) - v(y))*1e3
let lsb_room_mv = (span[0] - span[1])/63
compose lsb_by_temp values $lsb_cold $&lsb_room_mv $lsb_hot
let lsb_drift_pct = 100*(vecmax(lsb_by_temp) - vecmin(lsb_by_temp))/mean(lsb_by_temp)
echo "lsb_cold_mv = $lsb_cold"
echo "lsb_room_mv = $&lsb_room_mv"
echo "lsb_hot_mv = $lsb_hot"
echo "lsb_drift_pct = $&lsb_drift_pct"
.endc

.end
