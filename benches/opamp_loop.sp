op-amp in closed loop with the core, loop gain by tian's method and psrr from AVDD

.include $ROOT/spice/opamp.spice

vdd vdd 0 dc {vdd} ac 0
vmoa vdd vdd_oa 0
vmbias vdd vdd_bias 0

* bias with its unused output held at its operating point, and the keeper ik on VREF as in use
xbias ib iz vref ibs vdd_bias 0 bias
vibs ibs 0 0.6

* mid-scale code, closed loop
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

xoa x y out ib iz cal calb eq eqb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b vdd_oa 0 opamp

* the output switch is a transmission gate of under 1 kohm, taken here at its limit
vmout out outsw 0
rsw outsw brk 1k

* tian probe at VREF
vprobe brk vref dc 0 ac 1
iprobe 0 brk dc 0 ac 0

cvref vref 0 10p
xcore vref x y 0 bgr_core

.nodeset v(x)=0.62 v(y)=0.62 v(vref)=1.2 v(out)=1.21

.control
op
let vref_v = v(vref)
let offset_mv = (v(x) - v(y))*1e3
let out_ua = i(vmout)*1e6
let opamp_idd_ua = i(vmoa)*1e6
let tail_ua = @n.xoa.xmt.nsg13_hv_pmos[ids]*1e6
let second_nmos_ua = @n.xoa.xm6.nsg13_hv_nmos[ids]*1e6
let second_load_ua = @n.xoa.xm7.nsg13_hv_pmos[ids]*1e6
let v_d1 = v(xoa.d1)
let v_d2 = v(xoa.d2)
echo "vref_v = $&vref_v"
echo "offset_mv = $&offset_mv"
echo "out_ua = $&out_ua"
echo "opamp_idd_ua = $&opamp_idd_ua"
echo "tail_ua = $&tail_ua"
echo "second_nmos_ua = $&second_nmos_ua"
echo "second_load_ua = $&second_load_ua"
echo "v_d1 = $&v_d1"
echo "v_d2 = $&v_d2"

* voltage injection
ac dec 20 1 100meg
let v_drive = v(brk)
let v_load = v(vref)
let beta = (v(x) - v(y))/v(vref)

* current injection
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
let tv = -ac1.v_drive/ac1.v_load
let ti = (1 - i(vprobe))/i(vprobe)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let opamp_db = loop_db - db(ac1.beta)
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
meas ac gain_1k_db find loop_db at=1k
meas ac gain_dc_db find loop_db at=1
meas ac opamp_gain_db find opamp_db at=1
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"

* supply rejection
alter iprobe ac=0
alter vdd ac=1
ac dec 20 1 100meg
let psrr_db = -db(v(vref))
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_dc_db find psrr_db at=1
.endc

.end
