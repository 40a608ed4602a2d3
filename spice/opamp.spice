.subckt opamp INP INN OUT IB IZ CAL CALB EQ EQB T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B VDD VSS

* pmos reference for IB
xmb IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit, 1 ua

* first stage
xmt S IB VDD VDD sg13_hv_pmos w=16u l=2u ng=4 ad=2.72p as=3.4p pd=21.4u ps=24.1u ; four units, 4 ua tail
xpair INP INN S D1 D2 VDD ota_pair
xm3 n3 D2 VSS VSS sg13_hv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u ; mirror input on the INN side
xm4 n4 D2 VSS VSS sg13_hv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u
xm3c D2 VBC n3 VSS sg13_hv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u
xm4c D1 VBC n4 VSS sg13_hv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.4u

* cascode gate bias
xmbp VBC IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half unit
xmbc VBC VBC VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdac n4 n3 IZ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B CAL CALB VDD VSS trim_dac

* equalizer
* EQ ties D1 to OUT, so the second stage is a diode at the current of xm7 and D1 starts each bit at the level
* that holds OUT at its closed-loop current. Half-size dummies take back the channel charge.
xmeq D1 EQ OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmeq1 D1 EQB D1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeq2 OUT EQB OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* second stage
xm6 OUT D1 VSS VSS sg13_hv_nmos w=42.5u l=1u ng=17 ad=7.2p as=7.7p pd=45.4u ps=48u ; same density as xm4 at the closed-loop current
xm7 OUT IB VDD VDD sg13_hv_pmos w=56u l=2u ng=14 ad=9.5p as=10.2p pd=60.5u ps=64.7u ; 14 units, the keeper on VREF gives the core the rest

* miller compensation, taken out while CAL is high
xcc OUT cz cap_cmim w=18.3u l=18.3u ; crossover above 0.7 mhz at ss, -40 c
xrz cz cs VSS rppd w=0.5u l=40u b=0
xmcc cs CALB D1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads
cw_s S VSS 10f
cw_d1 D1 VSS 20f
cw_d2 D2 VSS 20f
cw_out OUT VSS 15f
cw_ib IB VSS 5f
cw_cs cs VSS 3f

.ends opamp
