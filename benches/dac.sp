trim dac steps in closed loop and the comparator-mode trip against the loop

.include $ROOT/spice/opamp.spice
.include $ROOT/benches/open_loop.spice
.include $ROOT/benches/static_io.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vcode code 0 32
vcalin calin 0 0
xloop avdd dvdd 0 vref vref inn_sw inn_amp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb open_loop
xio code calin trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb dvdd 0 static_io
cload vref 0 10p

* differential test voltage at the op-amp's INN, zero in closed loop
vtest inn_amp inn_sw dc 0

.nodeset v(vref)=1.2 v(xloop.x)=0.62 v(xloop.y)=0.62
.option method=gear reltol=1e-4
.control
save vref xloop.x xloop.y xloop.voa

* closed loop, every code
dc vcode 0 63 1
let offset = v(xloop.x) - v(xloop.y)
let step = offset[0,62] - offset[1,63]
let lsb_mv = vecmax(abs(step))*1e3
let lsb_min_mv = vecmin(abs(step))*1e3
let range_up = abs(offset[32] - offset[63])
let range_down = abs(offset[0] - offset[32])
let range_mv = 1e3*range_up
if range_down lt range_up
  let range_mv = 1e3*range_down
end
let dnl_lsb = vecmax(abs(step/mean(step) - 1))
let full_lsb = (offset[0] - offset[63])/63
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "range_mv = $&range_mv"
echo "dnl_lsb = $&dnl_lsb"

* code nearest a zero offset
let zero_code = 32
let best = abs(offset[32])
let k = 1
while k < 63
  if abs(offset[k]) lt best
    let best = abs(offset[k])
    let zero_code = k
  end
  let k = k + 1
end
let loop_at_code = offset[zero_code]
let loop_half_step = (offset[zero_code] + offset[zero_code - 1])/2
let offset_loop_mv = loop_half_step*1e3

* comparator mode at that code, trip found by a sweep of the test voltage
alter vcode dc = $&zero_code
let dvdd_level = v(dvdd)[0]
alter vcalin dc = $&dvdd_level
dc vtest -2m 2m 10u
meas dc trip_v when v(xloop.voa)=v(vref) cross=1
let offset_cmp_mv = -trip_v*1e3
let cmp_loop_diff_mv = abs(offset_cmp_mv - offset_loop_mv)
echo "zero_code = $&zero_code"
echo "offset_loop_mv = $&offset_loop_mv"
echo "offset_cmp_mv = $&offset_cmp_mv"
echo "cmp_loop_diff_mv = $&cmp_loop_diff_mv"

* full-scale step at both ends of the temperature range and at 27 c
alter vcalin dc = 0
alter vtest dc = 0
option temp=-40
dc vcode 0 63 63
let ends = v(xloop.x) - v(xloop.y)
let lsb_fs = (ends[0] - ends[1])/63
set lsb_cold = $&lsb_fs
option temp=27
dc vcode 0 63 63
let ends = v(xloop.x) - v(xloop.y)
let lsb_fs = (ends[0] - ends[1])/63
set lsb_room = $&lsb_fs
option temp=125
dc vcode 0 63 63
let ends = v(xloop.x) - v(xloop.y)
let lsb_fs = (ends[0] - ends[1])/63
set lsb_hot = $&lsb_fs
compose lsb_fs_all values $lsb_cold $lsb_room $lsb_hot
let lsb_drift_pct = 100*(vecmax(lsb_fs_all) - vecmin(lsb_fs_all))/mean(lsb_fs_all)
let lsb_fs_cold_mv = lsb_fs_all[0]*1e3
let lsb_fs_hot_mv = lsb_fs_all[2]*1e3
echo "lsb_fs_cold_mv = $&lsb_fs_cold_mv"
echo "lsb_fs_hot_mv = $&lsb_fs_hot_mv"
echo "lsb_drift_pct = $&lsb_drift_pct"
.endc

.end
