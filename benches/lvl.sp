level shifters, lvlup from a dvdd buffer and lvldn from an avdd edge, with their supply cases

* live supplies, one per device under test so that static currents can be read
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vavdd_up avdd_up 0 {vdd}
vdvdd_up dvdd_up 0 {vddd}
vdvdd_dn dvdd_dn 0 {vddd}

* lvlup at 1 MHz, kit buffer driver, 20 fF loads
vin_up in_up 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
xbuf a_up in_up dvdd 0 sg13g2_buf_1
xup a_up y_up yb_up dvdd_up avdd_up 0 lvlup
cly y_up 0 20f
clyb yb_up 0 20f

* lvldn at 1 MHz from an avdd edge behind 1 kohm, kit inverter load
vin_dn in_dn 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rin_dn in_dn a_dn 1k
cin_dn a_dn 0 10f
xdn a_dn y_dn yb_dn dvdd_dn avdd 0 lvldn
xload_dn yl_dn y_dn dvdd 0 sg13g2_inv_1

* lvlup with DVDD absent while AVDD ramps, driver unpowered and then a held high input
vdead_h avdd_dead 0 pwl(0 0 5u {vdd})
xbuf_dead a_dead in_up 0 0 sg13g2_buf_1
xup_dead a_dead y_dead yb_dead 0 avdd_dead 0 lvlup
cly_dead y_dead 0 20f
clyb_dead yb_dead 0 20f
va_high a_high 0 1.2
xup_dead2 a_high y_dead2 yb_dead2 0 avdd_dead 0 lvlup
cly_dead2 y_dead2 0 20f
clyb_dead2 yb_dead2 0 20f

* lvlup with Y high when DVDD collapses at 12 us
vdrop dvdd_drop 0 pwl(0 {vddd} 12u {vddd} 13u 0)
xbuf_drop a_drop dvdd_drop dvdd_drop 0 sg13g2_buf_1
xup_drop a_drop y_drop yb_drop dvdd_drop avdd 0 lvlup
cly_drop y_drop 0 20f
clyb_drop yb_drop 0 20f

* lvldn with AVDD ramping slowly from 0, A following AVDD and A floating
vramp avdd_ramp 0 pwl(0 0 20u {vdd})
xdn_follow avdd_ramp y_follow yb_follow dvdd avdd_ramp 0 lvldn
xload_follow yl_follow y_follow dvdd 0 sg13g2_inv_1
cfa a_float avdd_ramp 5f
cfb a_float 0 5f
rfa a_float 0 100g
xdn_float a_float y_float yb_float dvdd avdd_ramp 0 lvldn
xload_float yl_float y_float dvdd 0 sg13g2_inv_1

* lvldn with AVDD absent, input low and input left near a threshold
va_dead0 a_dead0 0 0
xdn_dead a_dead0 y_dn_dead yb_dn_dead dvdd 0 0 lvldn
xload_dead yl_dead y_dn_dead dvdd 0 sg13g2_inv_1
va_dead1 a_dead1 0 0.8
xdn_dead2 a_dead1 y_dn_dead2 yb_dn_dead2 dvdd 0 0 lvldn
xload_dead2 yl_dead2 y_dn_dead2 dvdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.control
save avdd dvdd a_up y_up yb_up a_dn y_dn yb_dn y_dead yb_dead y_dead2 yb_dead2 y_drop yb_drop avdd_ramp y_follow y_float y_dn_dead y_dn_dead2 i(vavdd_up) i(vdvdd_up) i(vdvdd_dn)
tran 1n 22u
meas tran vh find v(avdd) at=1u
meas tran vl find v(dvdd) at=1u
let hh = vh/2
let hl = vl/2

* lvlup delays and levels
meas tran t_up_rise trig v(a_up) val=$&hl rise=8 targ v(y_up) val=$&hh rise=8
meas tran t_up_fall trig v(a_up) val=$&hl fall=8 targ v(y_up) val=$&hh fall=8
meas tran t_upb_rise trig v(a_up) val=$&hl fall=8 targ v(yb_up) val=$&hh rise=8
meas tran t_upb_fall trig v(a_up) val=$&hl rise=8 targ v(yb_up) val=$&hh fall=8
meas tran lvlup_y_high_v find v(y_up) at=8.9u
meas tran lvlup_y_low_v find v(y_up) at=9.4u
meas tran lvlup_yb_high_v find v(yb_up) at=9.4u
meas tran lvlup_yb_low_v find v(yb_up) at=8.9u
meas tran i_up_h avg i(vavdd_up) from=8.7u to=8.95u
meas tran i_up_l avg i(vavdd_up) from=9.2u to=9.45u
meas tran i_upl_h avg i(vdvdd_up) from=8.7u to=8.95u

* lvldn delays run from the middle of the input edge
meas tran t_dn_rise trig v(a_dn) val=$&hh rise=8 targ v(y_dn) val=$&hl rise=8
meas tran t_dn_fall trig v(a_dn) val=$&hh fall=8 targ v(y_dn) val=$&hl fall=8
meas tran lvldn_y_high_v find v(y_dn) at=8.9u
meas tran lvldn_y_low_v find v(y_dn) at=9.4u
meas tran i_dn_h avg i(vdvdd_dn) from=8.7u to=8.95u
meas tran i_dn_l avg i(vdvdd_dn) from=9.2u to=9.45u

* supply cases
meas tran lvlup_dead_y find v(y_dead) at=10u
meas tran lvlup_dead_yb find v(yb_dead) at=10u
meas tran lvlup_dead_y_max max v(y_dead) from=0 to=10u
meas tran lvlup_dead_y_ahigh find v(y_dead2) at=10u
meas tran lvlup_drop_y_before find v(y_drop) at=11.9u
meas tran lvlup_drop_y_after find v(y_drop) at=21.9u
meas tran lvldn_dead_y find v(y_dn_dead) at=10u
meas tran lvldn_dead_y_ahigh find v(y_dn_dead2) at=10u
meas tran t_follow when v(y_follow)=$&hl rise=1
meas tran lvldn_follow_y_end find v(y_follow) at=21.9u
let lvldn_trip_avdd_v = t_follow / 20u * vh
meas tran lvldn_float_y_max max v(y_float) from=0 to=22u

let up_rise = t_up_rise*1e9
let up_fall = t_up_fall*1e9
let upb_rise = t_upb_rise*1e9
let upb_fall = t_upb_fall*1e9
let dn_rise = t_dn_rise*1e9
let dn_fall = t_dn_fall*1e9
let up_static_h = -i_up_h*1e9
let up_static_l = -i_up_l*1e9
let up_static_vddl = -i_upl_h*1e9
let dn_static_h = -i_dn_h*1e9
let dn_static_l = -i_dn_l*1e9
echo "lvlup_rise_ns = $&up_rise"
echo "lvlup_fall_ns = $&up_fall"
echo "lvlup_yb_rise_ns = $&upb_rise"
echo "lvlup_yb_fall_ns = $&upb_fall"
echo "lvldn_rise_ns = $&dn_rise"
echo "lvldn_fall_ns = $&dn_fall"
echo "lvlup_static_high_na = $&up_static_h"
echo "lvlup_static_low_na = $&up_static_l"
echo "lvlup_static_vddl_na = $&up_static_vddl"
echo "lvldn_static_high_na = $&dn_static_h"
echo "lvldn_static_low_na = $&dn_static_l"
echo "lvldn_trip_avdd_v = $&lvldn_trip_avdd_v"
.endc
.end
