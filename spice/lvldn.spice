.subckt lvldn A Y YB VDDL VDDH VSS

* nand of A and VDDH, ratioed against a keeper
* The keeper holds YB high until the VDDH-gated stack carries more than it does, which puts the trip near 1 V of
* VDDH at every corner. Once Y is high the keeper is off and no current flows.
xpa YB A VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xph YB VDDH VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ holds YB high without VDDH
xpk YB Y VDDL VDDL sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ sets the trip
xna YB A mid VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ long, loses below 1 v
xnh mid VDDH VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverter
xpy Y YB VDDL VDDL sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ works down to 0.9 v
xny Y YB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads, estimated
cwyb YB VSS 2f
cwy Y VSS 2f
cwmid mid VSS 1f
.ends lvldn
