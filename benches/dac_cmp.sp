comparator-mode trip against the closed loop, and the drift of the full-scale dac step

.include $ROOT/spice/opamp.spice
.include $ROOT/benches/open_loop.spice

.param tstair=30u fixed=0 fixcode=32 full=0 calin=0 ramp=0
.include $ROOT/benches/dac_setup.spice

.option method=gear reltol=1e-4
.control
save vref dvdd xloop.x xloop.y xloop.voa

* closed loop at codes 31 and 32, then comparator mode at 32 with the half step on
alterparam fixed = 1
alterparam fixcode = 31
reset
tran 10n 30u
meas tran level_x find v(xloop.x) at=29.8u
meas tran level_y find v(xloop.y) at=29.8u
meas tran dvdd_level find v(dvdd) at=29u
set offset_31 = "$&level_x - $&level_y"
set dvdd_level = "$&dvdd_level"
alterparam fixcode = 32
alterparam calin = $dvdd_level
alterparam ramp = 2m
reset
tran 10n 52u
meas tran level_x find v(xloop.x) at=29.8u
meas tran level_y find v(xloop.y) at=29.8u
meas tran trip_t when v(xloop.voa)=v(vref) cross=last from=32u
let offset_32 = level_x - level_y
let offset_31 = $offset_31
let offset_loop_mv = 1e3*(offset_31 + offset_32)/2
let trip_v = -2m + 4m*(trip_t - 31u)/20u
let offset_cmp_mv = -trip_v*1e3
let cmp_loop_diff_mv = abs(offset_cmp_mv - offset_loop_mv)
echo "offset_loop_mv = $&offset_loop_mv"
echo "offset_cmp_mv = $&offset_cmp_mv"
echo "cmp_loop_diff_mv = $&cmp_loop_diff_mv"

* full-scale step at -40, 27 and 125 c, code 0 from 26 us and 63 from 28 us
alterparam calin = 0
alterparam ramp = 0
alterparam fixed = 0
alterparam full = 1
alterparam tstair = 26u
set full_steps = ( )
foreach t -40 27 125
  reset
  option temp = $t
  tran 10n 30u
  meas tran bottom_x find v(xloop.x) at=27.8u
  meas tran bottom_y find v(xloop.y) at=27.8u
  meas tran top_x find v(xloop.x) at=29.8u
  meas tran top_y find v(xloop.y) at=29.8u
  let full_step = ((bottom_x - bottom_y) - (top_x - top_y))/63
  set full_steps = ( $full_steps $&full_step )
end
compose lsb_fs values $full_steps
let lsb_drift_pct = 100*(vecmax(lsb_fs) - vecmin(lsb_fs))/lsb_fs[1]
let lsb_fs_cold_mv = lsb_fs[0]*1e3
let lsb_fs_room_mv = lsb_fs[1]*1e3
let lsb_fs_hot_mv = lsb_fs[2]*1e3
echo "lsb_fs_cold_mv = $&lsb_fs_cold_mv"
echo "lsb_fs_room_mv = $&lsb_fs_room_mv"
echo "lsb_fs_hot_mv = $&lsb_fs_hot_mv"
echo "lsb_drift_pct = $&lsb_drift_pct"
.endc

.end
