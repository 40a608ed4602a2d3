* mid-scale until tstair, as after a reset, then code 0 for tfirst, then a binary count of one code a microsecond
* from pulse sources (fixed holds fixcode throughout, full holds code 16 for tfirst and then 48)
.param bit0={floor(fixcode/1) - 2*floor(fixcode/2)}
.param bit1={floor(fixcode/2) - 2*floor(fixcode/4)}
.param bit2={floor(fixcode/4) - 2*floor(fixcode/8)}
.param bit3={floor(fixcode/8) - 2*floor(fixcode/16)}
.param bit4={floor(fixcode/16) - 2*floor(fixcode/32)}
.param bit5={floor(fixcode/32) - 2*floor(fixcode/64)}
vb0 b0 0 pulse({fixed ? vddd*bit0 : 0} {fixed ? vddd*bit0 : (full ? 0 : vddd)} {tstair + tfirst} 2n 2n {1u - 2n} {2u})
vb1 b1 0 pulse({fixed ? vddd*bit1 : 0} {fixed ? vddd*bit1 : (full ? 0 : vddd)} {tstair + tfirst + 1u} 2n 2n {2u - 2n} {4u})
vb2 b2 0 pulse({fixed ? vddd*bit2 : 0} {fixed ? vddd*bit2 : (full ? 0 : vddd)} {tstair + tfirst + 3u} 2n 2n {4u - 2n} {8u})
vb3 b3 0 pulse({fixed ? vddd*bit3 : 0} {fixed ? vddd*bit3 : (full ? 0 : vddd)} {tstair + tfirst + 7u} 2n 2n {8u - 2n} {16u})
vb4 b4 0 pulse({fixed ? vddd*bit4 : 0} {fixed ? vddd*bit4 : vddd} {full ? tstair : tstair + tfirst + 15u} 2n 2n {full ? 1 : 16u - 2n} {full ? 2 : 32u})
vb5 b5 0 pulse({fixed ? vddd*bit5 : vddd} {fixed ? vddd*bit5 : 0} {tstair} 2n 2n {full ? tfirst - 2n : tfirst + 31u - 2n} 1)

* bits and cal through kit buffers on dvdd, as the logic's own outputs
xb0 trim0 b0 dvdd 0 sg13g2_buf_1
xb1 trim1 b1 dvdd 0 sg13g2_buf_1
xb2 trim2 b2 dvdd 0 sg13g2_buf_1
xb3 trim3 b3 dvdd 0 sg13g2_buf_1
xb4 trim4 b4 dvdd 0 sg13g2_buf_1
xb5 trim5 b5 dvdd 0 sg13g2_buf_1
* CAL rises in 20 ns: with a 2 ns edge the run at ff_hot stopped at the bias npn 60 ns after it
vcalin calin 0 dc 0 pwl(0 0 {tstair} 0 {tstair + 20n} {calin})
xcal cal calin dvdd 0 sg13g2_buf_1
xeq eq eqin dvdd 0 sg13g2_buf_1
xstb stb stbin dvdd 0 sg13g2_buf_1

* with decide set, the logic's bit timing from tstair: eq for 1 us, stb from 2.5 to 3.5 us of every 3 us
veqin eqin 0 pulse(0 {decide*vddd} {tstair} 2n 2n {1u - 2n} 3u)
vstbin stbin 0 pulse(0 {decide*vddd} {tstair + 2.5u} 2n 2n {1u - 2n} 3u)

vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {vddd})
xloop avdd dvdd 0 vref vref inn_sw inn_amp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb open_loop
cload vref 0 10p

* test voltage at the op-amp's INN in comparator mode: vbase, plus vq and minus vq in turn from bit to bit
vtest inn_amp inn_track dc 0 pulse({vbase + vq} {vbase - vq} {tstair + 3u} 2n 2n {3u - 2n} 6u)

* with track set, a bench offset that follows the code, (code - 31.5) times trackstep: the loop then
* runs near zero net offset at every code, as it does in use, where a code far from mid-scale is only
* taken against an op-amp offset of the opposite sign (doc/design_notes.rst, loop at code 0 in the cold)
btrack inn_track inn_servo v = {track*trackstep}*((v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/{vddd} - 31.5)

* with servo set, an integrator moves the test voltage until voa sits at vref, the static trip of the comparator
* The proportional part damps the loop that the integrator makes with the integrating first stage.
bservo 0 servo i = {servo}*10*(v(xloop.voa) - v(vref))
rservo servo 0 1t
cservo servo 0 1
bservo_out inn_servo inn_sw v = v(servo) + {servo}*1e-4*(v(xloop.voa) - v(vref))
