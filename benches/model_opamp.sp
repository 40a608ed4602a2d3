op-amp with its trim DAC at every code, input offset held by a servo, over temperature

.include $ROOT/spice/opamp.spice

vavdd avdd 0 {vdd}

* bias with VREF forced at the core's balance, the keeper sinking into it, the start-up output held
vvref vref 0 1.2
xbias ib iz vref ibs avdd 0 bias
vibs ibs 0 0.6

* One dc sweep of vpath walks the code through every value with the half step off, then turns CAL on at
* code 0 over ten steps and walks the code up again, so that each point starts from a solved neighbour:
* a fresh operating point with CAL high found another state of the bias.
vpath path 0 0
bcode code 0 v = v(path) <= 31 ? 32 + v(path) : (v(path) <= 94 ? 94 - v(path) : (v(path) <= 104 ? 0 : v(path) - 104))
bcal cal 0 v = {vdd}*min(max((v(path) - 94)/10, 0), 1)

* code bits at the supply's levels
bt0 t0 0 v = {vdd}*(floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
bt1 t1 0 v = {vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bt2 t2 0 v = {vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bt3 t3 0 v = {vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bt4 t4 0 v = {vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bt5 t5 0 v = {vdd}*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bt0b t0b 0 v = {vdd} - v(t0)
bt1b t1b 0 v = {vdd} - v(t1)
bt2b t2b 0 v = {vdd} - v(t2)
bt3b t3b 0 v = {vdd} - v(t3)
bt4b t4b 0 v = {vdd} - v(t4)
bt5b t5b 0 v = {vdd} - v(t5)
bcalb calb 0 v = {vdd} - v(cal)
veq eq 0 0
veqb eqb 0 {vdd}

* INP at the core's X level; INN moved from it by the servo until OUT sits at VREF, as in the
* closed loop where the keeper carries the core's current. X - Y is then -v(diff). A servo gain of
* 100 leaves OUT within 0.2 mV of VREF; a gain of 1e4 sent some sweeps to a state with INN hundreds
* of volts away.
vcm inp 0 0.6
ediff diff 0 out vref 100
einn inn inp diff 0 1
xoa inp inn out ib iz cal calb eq eqb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b avdd 0 opamp

* the shunt and gmin carry the first operating point past the bias npn at the cold corner
.option reltol=1e-4 rshunt=1e12 gmin=1e-11
.control
save diff out code cal
$OPAMP_RUNS
.endc

.end
