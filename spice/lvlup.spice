.subckt lvlup A Y YB VDDL VDDH VSS

* input devices, all off while VDDL is absent
xnv n1 VDDL mid VSS sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ blocks A without VDDL
xna mid A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ wide for 0.9 v drive
xnb n2 VDDL A VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ pulls n2 when a low

* cross-coupled load
* xp1 is wider and n1 has a cap to VDDH so that n1 rises first on an AVDD ramp with VDDL absent, which gives Y low.
xp1 n1 n2 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak, long channel
xp2 n2 n1 VDDH VDDH sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weakest, loses at power-up
xc1 n1 VDDH cap_cmim w=3u l=3u   $ preferred state
xc2 n2 VSS cap_cmim w=3u l=3u   $ preferred state

* output buffers
xpy Y n1 VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xny Y n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpyb YB Y VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnyb YB Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads, estimated
cwn1 n1 VSS 2f
cwmid mid VSS 1f
cwn2 n2 VSS 2f
cwy Y VSS 2f
cwyb YB VSS 2f
.ends lvlup
