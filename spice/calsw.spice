.subckt calsw X Y VOA VREF INP INN CAL CALB VDD VSS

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

* output switch in two steps, with a half-size dummy on VREF driven by the opposite gate
* When the loop closes, a weak switch joins VOA to VREF at once, and the strong one only as its gate
* ramps up, about 0.8 us later at tt: the op-amp lifts VOA from its park level to VREF itself, and
* VREF's load does not give the charge. Both open at once when CAL rises.
xsow VOA gy VREF VSS sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ about 150 kohm at tt
xso VOA gs VREF VSS sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u   $ 1 kohm at ss, -40 c, 2.7 v
xsod VREF gx VREF VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* gate of the strong switch: rises slowly through a weak pmos into xcgs, and falls as CAL rises, as fast
* as gy, since EQ rises with CAL and the second stage must not pull VREF down through the switch
xgbp gyb gy VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgbn gyb gy VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgsp gs gyb VDD VDD sg13_hv_pmos w=0.5u l=80u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ weak, under 1 ua
xgsn gs gyb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgsc gs CAL VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; gs has six times the load of gy
xcgs gs VSS cap_cmim w=10u l=10u ; 0.15 pf, with the switch gate a ramp of about 0.8 us to 2 v at tt

* The keeper current IK of the bias generator feeds VREF at all times (bgr_ana), so VREF sees no step
* in its load when CAL rises or falls; the op-amp's output stage carries that much less (opamp).

* wire loads, estimated
cwgx gx VSS 3f
cwgy gy VSS 3f
cwinp INP VSS 2f
cwinn INN VSS 2f
cwgs gs VSS 2f
.ends calsw
