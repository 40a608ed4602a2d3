* mid-scale until tstair, as after a reset, then a binary count of one code a microsecond from pulse
* sources (fixed holds fixcode throughout, full holds code 0 for 2 us and then 63)
.param bit0={floor(fixcode/1) - 2*floor(fixcode/2)}
.param bit1={floor(fixcode/2) - 2*floor(fixcode/4)}
.param bit2={floor(fixcode/4) - 2*floor(fixcode/8)}
.param bit3={floor(fixcode/8) - 2*floor(fixcode/16)}
.param bit4={floor(fixcode/16) - 2*floor(fixcode/32)}
.param bit5={floor(fixcode/32) - 2*floor(fixcode/64)}
vb0 b0 0 pulse({fixed ? vddd*bit0 : 0} {fixed ? vddd*bit0 : vddd} {full ? tstair + 2u : tstair + 1u} 2n 2n {full ? 1 : 1u - 2n} {full ? 2 : 2u})
vb1 b1 0 pulse({fixed ? vddd*bit1 : 0} {fixed ? vddd*bit1 : vddd} {full ? tstair + 2u : tstair + 2u} 2n 2n {full ? 1 : 2u - 2n} {full ? 2 : 4u})
vb2 b2 0 pulse({fixed ? vddd*bit2 : 0} {fixed ? vddd*bit2 : vddd} {full ? tstair + 2u : tstair + 4u} 2n 2n {full ? 1 : 4u - 2n} {full ? 2 : 8u})
vb3 b3 0 pulse({fixed ? vddd*bit3 : 0} {fixed ? vddd*bit3 : vddd} {full ? tstair + 2u : tstair + 8u} 2n 2n {full ? 1 : 8u - 2n} {full ? 2 : 16u})
vb4 b4 0 pulse({fixed ? vddd*bit4 : 0} {fixed ? vddd*bit4 : vddd} {full ? tstair + 2u : tstair + 16u} 2n 2n {full ? 1 : 16u - 2n} {full ? 2 : 32u})
vb5 b5 0 pulse({fixed ? vddd*bit5 : vddd} {fixed ? vddd*bit5 : 0} {tstair} 2n 2n {full ? 2u - 2n : 32u - 2n} {full ? 1 : 64u})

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
vtest inn_amp inn_sw dc 0 pwl(0 0 {tstair} 0 {tstair + 1u} {-ramp} {tstair + 21u} {ramp})

