strongarm latch, decisions at 5 mV and 1 mV of both signs around 1.2 V

vavdd avdd 0 {vdd}
vlatch avdd_lat 0 {vdd}
vdvdd dvdd 0 {vddd}

* strobe at 1 MHz through the kit buffer and lvlup
vstb stb_in 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
xbuf stb_l stb_in dvdd 0 sg13g2_buf_1
xup stb_l stb stbb dvdd avdd 0 lvlup

* reference held by 10 pF for each latch, op-amp output modelled as 100 kohm into 200 fF
* The first strobe is a warm-up so that every later decision must flip Q. Latch a then sees +5, -5, +1
* and -1 mV, latch b the same with the sign reversed. Each step comes just after STB falls.
vref_src ref_src 0 1.2
rref_a ref_src inn_a 1k
rref_b ref_src inn_b 1k
cref_a inn_a 0 10p
cref_b inn_b 0 10p
va a_src 0 pwl(0 1.195 1.05u 1.195 1.06u 1.205 2.05u 1.205 2.06u 1.195 3.05u 1.195 3.06u 1.201 4.05u 1.201 4.06u 1.199)
vb b_src 0 pwl(0 1.205 1.05u 1.205 1.06u 1.195 2.05u 1.195 2.06u 1.205 3.05u 1.205 3.06u 1.199 4.05u 1.199 4.06u 1.201)
ra a_src inp_a 100k
rb b_src inp_b 100k
ca inp_a 0 200f
cb inp_b 0 200f

xa inp_a inn_a stb q_a avdd_lat 0 latch
xb inp_b inn_b stb q_b avdd_lat 0 latch

* lvldn loads
xdn_a q_a cmp_a cmpb_a dvdd avdd 0 lvldn
xdn_b q_b cmp_b cmpb_b dvdd avdd 0 lvldn
xload_a cmpl_a cmp_a dvdd 0 sg13g2_inv_1
xload_b cmpl_b cmp_b dvdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.control
save avdd stb q_a q_b inp_a inn_a inn_b xa.done i(vlatch)
tran 0.5n 5.45u
meas tran vh find v(avdd) at=0.2u
let hh = vh/2

* decisions, read just before the next strobe
meas tran a1 find v(q_a) at=2.45u
meas tran a2 find v(q_a) at=3.45u
meas tran a3 find v(q_a) at=4.45u
meas tran a4 find v(q_a) at=5.4u
meas tran b1 find v(q_b) at=2.45u
meas tran b2 find v(q_b) at=3.45u
meas tran b3 find v(q_b) at=4.45u
meas tran b4 find v(q_b) at=5.4u
let pass_5mv = (a1 gt hh) * (a2 lt hh) * (b1 lt hh) * (b2 gt hh)
let pass_1mv = (a3 gt hh) * (a4 lt hh) * (b3 lt hh) * (b4 gt hh)

* delay from STB at the latch pin to Q, every 5 mV decision, and to the internal decision at 1 mV
meas tran da1 trig v(stb) val=$&hh td=1.4u rise=1 targ v(q_a) val=$&hh td=1.4u cross=1
meas tran da2 trig v(stb) val=$&hh td=2.4u rise=1 targ v(q_a) val=$&hh td=2.4u cross=1
meas tran db1 trig v(stb) val=$&hh td=1.4u rise=1 targ v(q_b) val=$&hh td=1.4u cross=1
meas tran db2 trig v(stb) val=$&hh td=2.4u rise=1 targ v(q_b) val=$&hh td=2.4u cross=1
meas tran ea3 trig v(stb) val=$&hh td=3.4u rise=1 targ v(xa.done) val=$&hh td=3.4u fall=1
meas tran ea4 trig v(stb) val=$&hh td=4.4u rise=1 targ v(xa.done) val=$&hh td=4.4u fall=1
let delay_5mv = 1e6
if pass_5mv > 0.5
  let d5 = vector(4)
  let d5[0] = da1
  let d5[1] = da2
  let d5[2] = db1
  let d5[3] = db2
  let delay_5mv = vecmax(d5)*1e9
end
let decide_1mv = 1e9*((ea3 gt ea4) * ea3 + (ea3 le ea4) * ea4)

* kickback
meas tran inn_a_min min v(inn_a) from=1.3u to=5.45u
meas tran inn_a_max max v(inn_a) from=1.3u to=5.45u
meas tran inn_b_min min v(inn_b) from=1.3u to=5.45u
meas tran inn_b_max max v(inn_b) from=1.3u to=5.45u
let inn_max = (inn_a_max gt inn_b_max) * inn_a_max + (inn_a_max le inn_b_max) * inn_b_max
let inn_min = (inn_a_min lt inn_b_min) * inn_a_min + (inn_a_min ge inn_b_min) * inn_b_min
meas tran inp_min min v(inp_a) from=4.3u to=5.45u
meas tran inp_max max v(inp_a) from=4.3u to=5.45u
let kick_up = inn_max - 1.2
let kick_down = 1.2 - inn_min
let kick_inn = 1e3 * ((kick_up gt kick_down) * kick_up + (kick_up le kick_down) * kick_down)

* idle current per latch, strobe low and Q held
meas tran i_lat avg i(vlatch) from=4.2u to=4.45u
let idle = -i_lat*1e9/2

echo "latch_pass_5mv = $&pass_5mv"
echo "latch_pass_1mv = $&pass_1mv"
echo "latch_delay_5mv_ns = $&delay_5mv"
echo "latch_decide_1mv_ns = $&decide_1mv"
echo "latch_kick_inn_mv = $&kick_inn"
echo "latch_kick_inp_max_v = $&inp_max"
echo "latch_kick_inp_min_v = $&inp_min"
echo "latch_idle_na = $&idle"
.endc
.end
