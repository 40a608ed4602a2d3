.subckt bgr_ana AVDD DVDD VSS VREF REL CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL EQ STB

* reference loop
xbias ib iz VREF ibs AVDD VSS bias
xcore VREF x y VSS bgr_core
xamp inp inn voa ib iz cal_h calb_h eq_h eqb_h t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b AVDD VSS opamp
xsw x y voa VREF inp inn cal_h calb_h AVDD VSS calsw
xstart VREF ibs DVDD cal_h rel_h AVDD VSS startup
xlatch voa VREF stb_h cmp_h AVDD VSS latch

* logic to analog
xup_t0 TRIM0 t0 t0b DVDD AVDD VSS lvlup
xup_t1 TRIM1 t1 t1b DVDD AVDD VSS lvlup
xup_t2 TRIM2 t2 t2b DVDD AVDD VSS lvlup
xup_t3 TRIM3 t3 t3b DVDD AVDD VSS lvlup
xup_t4 TRIM4 t4 t4b DVDD AVDD VSS lvlup
xup_cal CAL cal_h calb_h DVDD AVDD VSS lvlup
xup_eq EQ eq_h eqb_h DVDD AVDD VSS lvlup
xup_stb STB stb_h stbb_h DVDD AVDD VSS lvlup

* the shifter outputs are swapped after an inverter, so TRIM5 reads 1 while DVDD is absent
xinv_t5 trim5_n TRIM5 DVDD VSS sg13g2_inv_1
xup_t5 trim5_n t5b t5 DVDD AVDD VSS lvlup

* analog to logic
xdn_rel rel_h REL relb DVDD AVDD VSS lvldn
xdn_cmp cmp_h CMP cmpb DVDD AVDD VSS lvldn

* estimated wire loads on the long nets
cw_voa voa VSS 20f
cw_inp inp VSS 10f
cw_inn inn VSS 10f
cw_rel rel_h VSS 5f
cw_cmp cmp_h VSS 5f
.ends bgr_ana
