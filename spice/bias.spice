.subckt bias IB IZ IK IBS VDD VSS

* beta multiplier
xmn1 ngate ngate VSS VSS sg13_hv_nmos w=40u l=2u ng=2 ad=6p as=12p pd=40.6u ps=81.2u ; wide, keeps ptat straight
xmn2 n2d ngate nsource VSS sg13_hv_nmos w=320u l=2u ng=16 ad=48p as=54p pd=324.8u ps=365.4u ; eight units
xmn2c pgate vcn n2d VSS sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; holds mn2 drain near mn1
xrs nsource VSS VSS rppd w=0.5u l=114u b=0 ; r_s, 1 ua at 27 c
xmp1 p1d pgate VDD VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u ; unit, long for matching
xmp1c ngate vcp p1d VDD sg13_hv_pmos w=5u l=1u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u ; cascode, takes out avdd
xmp2 p2d pgate VDD VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u ; unit
xmp2c pgate vcp p2d VDD sg13_hv_pmos w=5u l=1u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
c_wire_p pgate VSS 5f
c_wire_n ngate VSS 5f

* cascode gates
xmcpb vcp vcp VDD VDD sg13_hv_pmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak diode, leaves 0.4 v on the mirrors
xmcpn vcp ngate VSS VSS sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; quarter of mn1
xmcnp vcn pgate VDD VDD sg13_hv_pmos w=1.25u l=4u ng=1 ad=0.43p as=0.43p pd=3.18u ps=3.18u ; quarter unit
xmcnb vcn vcn VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak diode
c_wire_cp vcp VSS 3f
c_wire_cn vcn VSS 3f

* start-up
xms3 kick VSS VDD VDD sg13_hv_pmos w=0.5u l=200u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak pull-up, 0.2 ua
xms2 kick ngate VSS VSS sg13_hv_nmos w=80u l=2u ng=4 ad=12p as=18p pd=81.2u ps=121.8u ; twice mn1, beats pull-up
xms1 pgate kick VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; pulls pmos gates down
xms4 vcp kick VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; opens the cascodes, whose gate bias is off in the zero state
c_wire_k kick VSS 2f

* vbe over r1
xmpq vbecol pgate VDD VDD sg13_hv_pmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; keeps loop out of zero state
xmpq2 vbecol vbedrain VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; ctat share bends vbe
* Self-heating of xq3 is off: it dissipates under 1 uW, and its stiff thermal node stopped transients at
* code edges with "Timestep too small".
xq3 vbecol vbebase VSS VSS npn13G2 Nx=1 selft=0
xcq3 vbecol VSS cap_cmim w=18u l=18u ; 0.5 pf, the vbe loop overshot a collector current step by 40 % without it
xm5 vbedrain vbecol vbebase VSS sg13_hv_nmos w=5u l=2u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u ; follower closes loop
xr1 vbebase VSS VSS rppd w=0.5u l=2489u b=0 ; same kind as r_s
xmpz vbedrain vbedrain VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; ctat reference, 0.5 ua
c_wire_v vbedrain VSS 3f
c_wire_c vbecol VSS 2f

* iz, ctat and ptat parts
xmiz1 izc vbedrain VDD VDD sg13_hv_pmos w=2.03u l=4u ng=1 ad=0.61p as=0.61p pd=4.66u ps=4.66u ; ctat part, about 0.25 ua
xmiz2 izc pgate VDD VDD sg13_hv_pmos w=1.125u l=4u ng=1 ad=0.34p as=0.34p pd=2.85u ps=2.85u ; ptat part, its share holds the dac step flat from -40 to 125 c
xmizc IZ vcp izc VDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ibs
xmibs ibsc pgate VDD VDD sg13_hv_pmos w=2.45u l=4u ng=1 ad=0.735p as=0.735p pd=5.5u ps=5.5u ; half unit
xmibsc IBS vcp ibsc VDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ib
xmkr1 kref1 pgate VDD VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u ; four in series, quarter unit
xmkr2 kref2 pgate kref1 VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmkr3 kref3 pgate kref2 VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmkr4 kref4 pgate kref3 VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmkrc kref vcp kref4 VDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkd kref kref VSS VSS sg13_hv_nmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmib ibd kref VSS VSS sg13_hv_nmos w=20.3u l=4u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u ; four fingers as kref, trimmed to 1.0 ua
xmibc IB vcn ibd VSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ik as ptat plus ctat, shaped like the core current
xmikp ikc pgate VDD VDD sg13_hv_pmos w=45.73u l=4u ng=9 ad=6.9p as=7.8p pd=49.3u ps=59.5u ; 9.15 units
xmikc ikc vbedrain VDD VDD sg13_hv_pmos w=18.33u l=4u ng=4 ad=2.8p as=3.7p pd=20.1u ps=26.9u ; 4.58 of mpz
xmikk IK vcp ikc VDD sg13_hv_pmos w=20u l=1u ng=4 ad=3p as=4p pd=22u ps=28u ; cascode holds ikc whatever VREF does
c_wire_ik ikc VSS 5f

.ends bias
