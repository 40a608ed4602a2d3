.subckt latch INP INN STB Q VDD VSS

* input isolation
* The gates sit behind equal rc sections so that the kick of the input pair lands as common mode on the local
* caps. Without them VOA (a few hundred fF) drops by tens of mV while VREF (10 pF) holds, which is an offset.
xrip INP gp VSS rppd w=0.5u l=100u b=0   $ 52 kohm, tau 25 ns with cip
xrin INN gn VSS rppd w=0.5u l=100u b=0
xcip gp VSS cap_cmim w=18u l=18u   $ 0.5 pF, several times the pair gate
xcin gn VSS cap_cmim w=18u l=18u

* strobe inverter
xsip stbb STB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsin stbb STB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail and pmos input pair
xmt tail stbb VDD VDD sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ limits the tail, pair near moderate inversion
xm1 dp gp tail VDD sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u   $ 1.1 mv sigma each
xm2 dn gn tail VDD sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

* kick cancellation
* Each dummy loses its channel as done falls, which is when the decided latch stops the tail current and the tail
* rises to VDD under the input device, so the two gate charges cancel in time as well as in size. The swing of
* both follows AVDD minus the gate level, which keeps the match over supply.
xd1 done gp done VDD sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u   $ as the input device
xd2 done gn done VDD sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

* done, nor of xp and xn with both stack orders so that each side sees the same load
xep1 esp xp VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xep2 done xn esp VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xep3 esn xn VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xep4 done xp esn VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xen1 done xp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen2 done xn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* regeneration, xn rises when INP is above INN
xm3 xp xn dp VDD sg13_hv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   $ long and wide for matching
xm4 xn xp dn VDD sg13_hv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xm5 xp xn VSS VSS sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xm6 xn xp VSS VSS sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* reset low while STB is low
xr1 xp stbb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr2 xn stbb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr3 dp stbb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr4 dn stbb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nor sr latch, set by xn and reset by xp, holds while both are low
xsp1 sq xp VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp2 Q qb sq VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn1 Q xp VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn2 Q qb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrp1 sqb xn VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrp2 qb Q sqb VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrn1 qb xn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrn2 qb Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads, estimated
cwgp gp VSS 3f
cwgn gn VSS 3f
cwtail tail VSS 3f
cwdp dp VSS 2f
cwdn dn VSS 2f
cwxp xp VSS 2f
cwxn xn VSS 2f
cwstbb stbb VSS 3f
cwdone done VSS 3f
cwq Q VSS 2f
cwqb qb VSS 2f
.ends latch
