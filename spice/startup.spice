.subckt startup VREF IBS DVDD CAL REL VDD VSS

* bias from ibs
* The copy for top sets most of the spread of the dvdd threshold, so both pairs are 1:1 and large.
* The nmos pair keeps the current density of the tails, so ibs stays near 0.71 v and so do their currents.
xmn0 IBS IBS VSS VSS sg13_hv_nmos w=9.4u l=22u ng=1 ad=3.2p as=3.2p pd=19.48u ps=19.48u ; takes all of ibs, 0.5 ua, w set for 0.71 v on ibs
xmnpb pb IBS VSS VSS sg13_hv_nmos w=9.4u l=22u ng=1 ad=3.2p as=3.2p pd=19.48u ps=19.48u ; same as mn0, 0.7 % one sigma
xmppb pb pb VDD VDD sg13_hv_pmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; strong inversion, small gates keep pb fast

* own reference, vbe plus ptat drop near 1.04 v
xmps top pb VDD VDD sg13_hv_pmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as mppb, long enough to need no cascode
xrp top mid VSS rppd w=0.5u l=2000u b=0 ; zero tc of top, same kind as r_s
xq mid mid VSS VSS npn13G2 Nx=1 selft=0

* top precharge until ibs flows
* Top is held near avdd until the bias runs and then falls onto its value, so the detectors, which
* settle before top can charge, read bad meanwhile instead of good.
xmqn ibsn IBS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; beats the pull-up at every corner
xmqp ibsn VSS VDD VDD sg13_hv_pmos w=0.5u l=200u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up, still on near 1.3 v of avdd
xmqi prn ibsn VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqj prn ibsn VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre top prn VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* taps of top for the dvdd threshold and the kicker
xrd1h top d1 VSS rhigh w=0.5u l=122.9u b=0 ; hysteresis, shorted while dvdd is low
xrd1a d1 vlow VSS rhigh w=0.5u l=91.1u b=0 ; both thresholds centred in their window
xrd2 vlow vkick VSS rhigh w=0.5u l=566.3u b=0
xrd3 vkick VSS VSS rhigh w=0.5u l=2299.7u b=0 ; 10 mohm in all, a fifth of the string current
xmhd top dbad d1 VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* avdd divider
xrat VDD tapa VSS rhigh w=0.5u l=1968.7u b=0 ; 11 mohm in all, rises at 2.55 v and falls at 2.45 v
xrab1 tapa tapb VSS rhigh w=0.5u l=1343.6u b=0
xrab2 tapb VSS VSS rhigh w=0.5u l=78.7u b=0 ; hysteresis, shorted while avdd is low
xmha tapb abad VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* avdd comparator
xmat ta IBS VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u ; tail 0.2 ua
xmap oa top ta VSS sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; wide pair for low offset
xman ga tapa ta VSS sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmld ga ga VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlo oa ga VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmas abad oa VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a starved pair leaves oa low, which reads as bad
xmal abad IBS VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 25 na load

* dvdd comparator, dvdd drives a gate only
xmdt td IBS VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xmdp od vlow td VSS sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdn gd DVDD td VSS sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdld gd gd VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdlo od gd VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmds dbad od VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdl dbad IBS VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias good, also needs top up and avdd above a pmos threshold
xmgn bbad IBS gs VSS sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half of ibs against the pull-up
xmgt gs top gs2 VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgg gs2 tapa VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgp1 bbad VSS g1 VDD sg13_hv_pmos w=0.5u l=120u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; four long in series, 0.1 ua at 3 v
xmgp2 g1 VSS g2 VDD sg13_hv_pmos w=0.5u l=120u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmgp3 g2 VSS g3 VDD sg13_hv_pmos w=0.5u l=120u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmgp4 g3 VSS VDD VDD sg13_hv_pmos w=0.5u l=120u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power-on hold
* a resistor pull-up, because below the pmos threshold (1 v at ss, -40 c) only it still conducts
xrpor VDD por VSS rhigh w=0.5u l=3080u b=0 ; 10 mohm
xmpor por tapa VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; lets go near 1.2 v of avdd at tt

* rel, nor of the four
xmr0 r0 por VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr1 r1 abad r0 VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr2 r2 dbad r1 VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr3 REL bbad r2 VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr7 REL por VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr4 REL abad VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr5 REL dbad VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr6 REL bbad VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrrel REL VSS VSS rhigh w=0.5u l=6160u b=0 ; 20 mohm, holds rel low before avdd can drive a gate

* kicker comparator, vref against vkick
xmkt tk IBS VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u ; tail 0.1 ua
xmkp ok vkick tk VSS sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkn gk VREF tk VSS sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkld gk gk VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmklo ok gk VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmks kon ok VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmkl kon IBS VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* kicker
xmnkb pk IBS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; quarter of ibs
xmpkb pk pk VDD VDD sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; own diode, so kicker edges stay off pb and top
xmksrc k1 pk VDD VDD sg13_hv_pmos w=32u l=4u ng=4 ad=5.44p as=6.8p pd=34.72u ps=43.4u ; thirty-two of pk, 4 ua
xmkcal k2 CAL k1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmkpass VREF kon k2 VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

c_wire_top top VSS 10f
c_wire_mid mid VSS 10f
c_wire_vlow vlow VSS 5f
c_wire_vkick vkick VSS 5f
c_wire_tapa tapa VSS 5f
c_wire_pb pb VSS 3f
c_wire_ibs IBS VSS 10f
c_wire_ibsn ibsn VSS 2f
c_wire_prn prn VSS 2f
c_wire_abad abad VSS 3f
c_wire_dbad dbad VSS 3f
c_wire_bbad bbad VSS 3f
c_wire_por por VSS 3f
c_wire_kon kon VSS 3f
c_wire_pk pk VSS 3f

.ends startup
