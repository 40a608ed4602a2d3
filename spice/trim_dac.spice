.subckt trim_dac D1 D2 IZ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B H HB VDD VSS

* every sink is built of the same 3u by 12u finger, so the half unit and the bits ratio exactly in weak inversion;
* nine times the area of a 1u by 4u finger, for a third of its threshold mismatch (doc/design_notes.rst, DAC steps)

* reference diode for iz
xmz IZ IZ VSS VSS sg13_hv_nmos w=216u l=12u ng=72 ad=36.72p as=37.74p pd=240.5u ps=247.2u ; 72 fingers, about 7 na each

* binary sinks, two fingers a unit
xms0 s0 IZ VSS VSS sg13_hv_nmos w=6u l=12u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
xms1 s1 IZ VSS VSS sg13_hv_nmos w=12u l=12u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u
xms2 s2 IZ VSS VSS sg13_hv_nmos w=24u l=12u ng=8 ad=4.08p as=5.1p pd=26.72u ps=33.4u
xms3 s3 IZ VSS VSS sg13_hv_nmos w=48u l=12u ng=16 ad=8.16p as=9.18p pd=53.44u ps=60.12u
xms4 s4 IZ VSS VSS sg13_hv_nmos w=96u l=12u ng=32 ad=16.32p as=17.34p pd=106.9u ps=113.6u
xms5 s5 IZ VSS VSS sg13_hv_nmos w=192u l=12u ng=64 ad=32.64p as=33.66p pd=213.8u ps=220.4u

* half unit, on D2 while H is high
xmsh sh IZ VSS VSS sg13_hv_nmos w=3u l=12u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* fixed half unit on D2 puts the null between codes 31 and 32
xmsf sf IZ VSS VSS sg13_hv_nmos w=3u l=12u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* steering switches, a one sends the bit to D1
xmp0 D1 T0 s0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn0 D2 T0B s0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp1 D1 T1 s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn1 D2 T1B s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 D1 T2 s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2 D2 T2B s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp3 D1 T3 s3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn3 D2 T3B s3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 D1 T4 s4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn4 D2 T4B s4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp5 D1 T5 s5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn5 D2 T5B s5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmph D1 HB sh VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnh D2 H sh VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnf D2 VDD sf VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; always on, gives sf the drop of the others

.ends trim_dac
