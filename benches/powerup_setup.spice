* supplies, each ramp after its own delay
vavdd avdd_src 0 pwl(0 0 {davdd + 1n} 0 {davdd + tavdd} {vdd})
vdvdd dvdd_src 0 pwl(0 0 {ddvdd + 1n} 0 {ddvdd + tdvdd} {vddd})
ravdd avdd_src avdd 1
rdvdd dvdd_src dvdd 1

* 1 MHz clock from the chip
vclk clk_src 0 pulse(0 {vddd} {dclk + 0.5u} 2n 2n 498n 1u)
rclk clk_src clk 200
cclk clk 0 10f

xana avdd dvdd 0 vref rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb bgr_ana
xlogic clk rel cmp trim0 trim1 trim2 trim3 trim4 trim5 cal eq stb ready dvdd 0 logic_io
cload vref 0 10p
cready ready 0 50f
