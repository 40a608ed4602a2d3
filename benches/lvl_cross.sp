level shifters and kit cells, lowest working DVDD by a bounded downward search

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* lvlup from the kit buffer, 20 fF loads
vin_up in_up 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
xbuf a_up in_up dvdd 0 sg13g2_buf_1
xup a_up y_up yb_up dvdd avdd 0 lvlup
cly y_up 0 20f
clyb yb_up 0 20f

* lvldn into the kit inverter
vin_dn in_dn 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rin_dn in_dn a_dn 1k
cin_dn a_dn 0 10f
xdn a_dn y_dn yb_dn dvdd avdd 0 lvldn
xinv yl_dn y_dn dvdd 0 sg13g2_inv_1
clinv yl_dn 0 5f

.option method=gear reltol=1e-4
.control
save avdd dvdd a_up y_up yb_up a_dn y_dn yb_dn yl_dn
* Start at the corner's DVDD and step down by 20 mV, at most 40 steps. A step passes when every output
* reaches 10% of its rails in both states and every delay is under 50 ns.
let vstart = 0
let floor = 0
let found = 0
let k = 0
while k < 40
  if k > 0
    let dv = vstart - 0.02 * k
    alterparam vddd = $&dv
    reset
  end
  tran 1n 2.6u
  meas tran vh find v(avdd) at=0.2u
  meas tran vl find v(dvdd) at=0.2u
  if k = 0
    let vstart = vl
  end
  let hh = vh/2
  let hl = vl/2
  meas tran uy_hi find v(y_up) at=1.95u
  meas tran uy_lo find v(y_up) at=2.45u
  meas tran uyb_hi find v(yb_up) at=2.45u
  meas tran uyb_lo find v(yb_up) at=1.95u
  meas tran ua_hi find v(a_up) at=1.95u
  meas tran ua_lo find v(a_up) at=2.45u
  meas tran dy_hi find v(y_dn) at=1.95u
  meas tran dy_lo find v(y_dn) at=2.45u
  meas tran iy_hi find v(yl_dn) at=2.45u
  meas tran iy_lo find v(yl_dn) at=1.95u
  meas tran tu_r when v(y_up)=$&hh rise=1 td=1.5u
  meas tran tu_f when v(y_up)=$&hh fall=1 td=2u
  meas tran td_r when v(y_dn)=$&hl rise=1 td=1.5u
  meas tran td_f when v(y_dn)=$&hl fall=1 td=2u
  let lev = (uy_hi gt 0.9*vh) * (uy_lo lt 0.1*vh) * (uyb_hi gt 0.9*vh) * (uyb_lo lt 0.1*vh)
  let lev = lev * (ua_hi gt 0.9*vl) * (ua_lo lt 0.1*vl) * (dy_hi gt 0.9*vl) * (dy_lo lt 0.1*vl)
  let lev = lev * (iy_hi gt 0.9*vl) * (iy_lo lt 0.1*vl)
  let slow = ((tu_r - 1.5u) gt 50n) + ((tu_f - 2u) gt 50n) + ((td_r - 1.5u) gt 50n) + ((td_f - 2u) gt 50n)
  let ok = lev * (slow lt 0.5)
  echo "step $&k dvdd $&vl levels $&lev slow $&slow"
  if ok < 0.5
    break
  end
  let floor = vl
  let found = 1
  let k = k + 1
end
echo "dvdd_floor_v = $&floor"
echo "dvdd_floor_found = $&found"
.endc
.end
