.subckt calsw X Y VOA VREF INP INN IK IS CAL CALB VDD VSS

* non-overlapping gates, gy for closed loop and gx for calibration
* Each nor sees the other's switch gate directly and has a weak pmos, so its output can rise only once that gate
* is below about one threshold. INN never joins X and Y during an edge.
xyp1 ys1 CAL VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ weak, low trip point
xyp2 gy gx ys1 VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xyn1 gy CAL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xyn2 gy gx VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xxp1 xs1 CALB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xxp2 gx gy xs1 VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xxn1 gx CALB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xxn2 gx gy VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input multiplexer
* INP keeps an always-on switch and an always-off one of the same sizes, so both op-amp inputs carry the same
* switch charge and junction load.
xsp INP VDD X VSS sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ 1 kohm at ss, -40 c, 2.7 v
xspo INP VSS X VSS sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsny INN gy Y VSS sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsnx INN gx X VSS sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* half-size dummies on the core nodes take back the channel charge of the INN switches
xdy Y gx Y VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdx X gy X VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* output switch, with a half-size dummy on VREF driven by the opposite gate
xso VOA gy VREF VSS sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u   $ 1 kohm at ss, -40 c, 2.7 v
xsod VREF gx VREF VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* keeper and sink
xsk IK gx VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xss IS gx VOA VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads, estimated
cwgx gx VSS 3f
cwgy gy VSS 3f
cwinp INP VSS 2f
cwinn INN VSS 2f
cwik IK VSS 2f
cwis IS VSS 2f
.ends calsw
