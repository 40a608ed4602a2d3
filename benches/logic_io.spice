.subckt logic_io CLK REL CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL EQ STB READY DVDD VSS

* shifter outputs load kit cells, as in the synthesized logic
xin_rel rel_buf REL DVDD VSS sg13g2_buf_1
xin_cmp cmp_buf CMP DVDD VSS sg13g2_buf_1

* bridges with real thresholds, logic in d_cosim
aadc [CLK rel_buf cmp_buf] [d_clk d_rel_bridge d_cmp] logic_in
adut [d_clk d_rel d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_eq d_stb d_ready] bgr_cal_dut
adac [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_cal d_eq d_stb d_ready] [o_t0 o_t1 o_t2 o_t3 o_t4 o_t5 o_cal o_eq o_stb o_ready] logic_out

* Icarus holds every input at 0 from before its registers wait on REL and is sent no value equal to it,
* so a REL that is low from the start clears nothing until a clock edge. REL is therefore held unknown
* for the first 2 ns, and its fall to 0 is an edge that the asynchronous clear sees.
vstart start VSS pwl(0 {0.5*vddd} 1n {0.5*vddd} 2n 0)
astart [start] [d_start] logic_start
arel [d_rel_bridge d_start] d_rel logic_unknown_at_start

* every output register reaches the analog side through a kit buffer on DVDD
xout_t0 TRIM0 o_t0 DVDD VSS sg13g2_buf_1
xout_t1 TRIM1 o_t1 DVDD VSS sg13g2_buf_1
xout_t2 TRIM2 o_t2 DVDD VSS sg13g2_buf_1
xout_t3 TRIM3 o_t3 DVDD VSS sg13g2_buf_1
xout_t4 TRIM4 o_t4 DVDD VSS sg13g2_buf_1
xout_t5 TRIM5 o_t5 DVDD VSS sg13g2_buf_1
xout_cal CAL o_cal DVDD VSS sg13g2_buf_1
xout_eq EQ o_eq DVDD VSS sg13g2_buf_1
xout_stb STB o_stb DVDD VSS sg13g2_buf_1
xout_ready READY o_ready DVDD VSS sg13g2_buf_1

* routing to the macro pins
cw_t0 TRIM0 VSS 10f
cw_t1 TRIM1 VSS 10f
cw_t2 TRIM2 VSS 10f
cw_t3 TRIM3 VSS 10f
cw_t4 TRIM4 VSS 10f
cw_t5 TRIM5 VSS 10f
cw_cal CAL VSS 10f
cw_eq EQ VSS 10f
cw_stb STB VSS 10f
cw_ready READY VSS 20f
.ends logic_io
