* stand-in for the start-up block: avdd and dvdd as in the bench, the logic-side rel from a b source
.param tav0=20u tup=1m thold=2m tdown=3m
.param early={tup < 60u} late={tup > 60u}
vavdd vdd 0 pwl(0 0 {tav0} 0 {tav0+tup} 3.3)
vdvdd dvdd 0 pwl(0 0 1u 1.2)
brel y 0 v = v(dvdd)*(SHAPE)
rrel y rel 1k
crel rel 0 1p
