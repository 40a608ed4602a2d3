.subckt ota_pair INP INN S D1 D2 VDD

* input pair
xm1 D1 INP S VDD sg13_hv_pmos w=160u l=2u ng=16 ad=27.2p as=30.6p pd=172u ps=193u ; weak inversion at 2 uA, gm near 50 uS
xm2 D2 INN S VDD sg13_hv_pmos w=160u l=2u ng=16 ad=27.2p as=30.6p pd=172u ps=193u ; same as xm1

* dummies at both ends of the row
xmd1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmd2 VDD VDD VDD VDD sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* estimated wire loads
cw_s S VDD 10f
cw_d1 D1 VDD 10f
cw_d2 D2 VDD 10f

.ends ota_pair
