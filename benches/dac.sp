trim dac steps in closed loop and the comparator-mode trip against the loop

.include $ROOT/spice/opamp.spice
.include $ROOT/benches/open_loop.spice

* code 0 until tstair, then a binary count of one code a microsecond from pulse sources
* (fixed holds fixcode throughout, full jumps from 0 to 63 at tstair)
.param tstair=30u fixed=0 fixcode=32 full=0 calin=0 ramp=0
.param bit0={floor(fixcode/1) - 2*floor(fixcode/2)}
.param bit1={floor(fixcode/2) - 2*floor(fixcode/4)}
.param bit2={floor(fixcode/4) - 2*floor(fixcode/8)}
.param bit3={floor(fixcode/8) - 2*floor(fixcode/16)}
.param bit4={floor(fixcode/16) - 2*floor(fixcode/32)}
.param bit5={floor(fixcode/32) - 2*floor(fixcode/64)}
vb0 b0 0 pulse({fixed ? vddd*bit0 : 0} {fixed ? vddd*bit0 : vddd} {full ? tstair : tstair + 1u} 2n 2n {full ? 1 : 1u - 2n} {full ? 2 : 2u})
vb1 b1 0 pulse({fixed ? vddd*bit1 : 0} {fixed ? vddd*bit1 : vddd} {full ? tstair : tstair + 2u} 2n 2n {full ? 1 : 2u - 2n} {full ? 2 : 4u})
vb2 b2 0 pulse({fixed ? vddd*bit2 : 0} {fixed ? vddd*bit2 : vddd} {full ? tstair : tstair + 4u} 2n 2n {full ? 1 : 4u - 2n} {full ? 2 : 8u})
vb3 b3 0 pulse({fixed ? vddd*bit3 : 0} {fixed ? vddd*bit3 : vddd} {full ? tstair : tstair + 8u} 2n 2n {full ? 1 : 8u - 2n} {full ? 2 : 16u})
vb4 b4 0 pulse({fixed ? vddd*bit4 : 0} {fixed ? vddd*bit4 : vddd} {full ? tstair : tstair + 16u} 2n 2n {full ? 1 : 16u - 2n} {full ? 2 : 32u})
vb5 b5 0 pulse({fixed ? vddd*bit5 : 0} {fixed ? vddd*bit5 : vddd} {full ? tstair : tstair + 32u} 2n 2n {full ? 1 : 32u - 2n} {full ? 2 : 64u})

* bits and cal through kit buffers on dvdd, as the logic's own outputs
xb0 trim0 b0 dvdd 0 sg13g2_buf_1
xb1 trim1 b1 dvdd 0 sg13g2_buf_1
xb2 trim2 b2 dvdd 0 sg13g2_buf_1
xb3 trim3 b3 dvdd 0 sg13g2_buf_1
xb4 trim4 b4 dvdd 0 sg13g2_buf_1
xb5 trim5 b5 dvdd 0 sg13g2_buf_1
vcalin calin 0 dc 0 pwl(0 0 {tstair} 0 {tstair + 2n} {calin})
xcal cal calin dvdd 0 sg13g2_buf_1
xeq eq 0 dvdd 0 sg13g2_buf_1
xstb stb 0 dvdd 0 sg13g2_buf_1

vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {vddd})
xloop avdd dvdd 0 vref vref inn_sw inn_amp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb open_loop
cload vref 0 10p

* differential test voltage at the op-amp's INN, a slow ramp in comparator mode
vtest inn_amp inn_sw dc 0 pwl(0 0 {tstair + 1u} {-ramp} {tstair + 21u} {ramp})

.option method=gear reltol=1e-4
.control
save vref dvdd xloop.x xloop.y xloop.voa

* closed loop, every code, sampled at the end of its microsecond
tran 10n 94u
let offset = vector(64)
let k = 0
while k < 64
  let t_sample = 30.8u + k*1u
  meas tran level_x find v(xloop.x) at=$&t_sample
  meas tran level_y find v(xloop.y) at=$&t_sample
  let offset[k] = level_x - level_y
  let k = k + 1
end
meas tran dvdd_level find v(dvdd) at=29u
let step = offset[0,62] - offset[1,63]
let mean_step = (offset[0] - offset[63])/63
let lsb_mv = 1e3*vecmax(abs(step))
let lsb_min_mv = 1e3*vecmin(abs(step))
let range_up = abs(offset[32] - offset[63])
let range_down = abs(offset[0] - offset[32])
let range_mv = 1e3*range_up
if range_down lt range_up
  let range_mv = 1e3*range_down
end
let dnl_lsb = vecmax(abs(step/mean_step - 1))
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "range_mv = $&range_mv"
echo "dnl_lsb = $&dnl_lsb"

* code nearest a zero offset, and the loop offset half a step below it as the search rounds
let zero_code = 32
let best = abs(offset[32])
let k = 1
while k < 64
  if abs(offset[k]) lt best
    let best = abs(offset[k])
    let zero_code = k
  end
  let k = k + 1
end
let offset_loop_mv = 1e3*(offset[zero_code] + offset[zero_code - 1])/2

set zero_code = "$&zero_code"
set offset_loop = "$&offset_loop_mv"
set dvdd_level = "$&dvdd_level"

* comparator mode at that code, trip where VOA crosses the kept VREF on a 4 mV ramp
alterparam fixed = 1
alterparam fixcode = $zero_code
alterparam calin = $dvdd_level
alterparam ramp = 2m
reset
tran 10n 52u
meas tran trip_t when v(xloop.voa)=v(vref) cross=last from=32u
let trip_v = -2m + 4m*(trip_t - 31u)/20u
let offset_cmp_mv = -trip_v*1e3
let offset_loop_mv = $offset_loop
let cmp_loop_diff_mv = abs(offset_cmp_mv - offset_loop_mv)
echo "zero_code = $zero_code"
echo "offset_loop_mv = $offset_loop"
echo "offset_cmp_mv = $&offset_cmp_mv"
echo "cmp_loop_diff_mv = $&cmp_loop_diff_mv"

* full-scale step at -40, 27 and 125 c, code 0 until 26 us and 63 after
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
  meas tran bottom_x find v(xloop.x) at=25.8u
  meas tran bottom_y find v(xloop.y) at=25.8u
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
