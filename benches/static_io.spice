.subckt static_io CODE CALIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL EQ STB DVDD VSS

* bits of the code held on node CODE, as logic levels
bb0 b0 VSS v = v(DVDD)*(floor(v(CODE)/1 + 1e-3) - 2*floor(v(CODE)/2 + 1e-3))
bb1 b1 VSS v = v(DVDD)*(floor(v(CODE)/2 + 1e-3) - 2*floor(v(CODE)/4 + 1e-3))
bb2 b2 VSS v = v(DVDD)*(floor(v(CODE)/4 + 1e-3) - 2*floor(v(CODE)/8 + 1e-3))
bb3 b3 VSS v = v(DVDD)*(floor(v(CODE)/8 + 1e-3) - 2*floor(v(CODE)/16 + 1e-3))
bb4 b4 VSS v = v(DVDD)*(floor(v(CODE)/16 + 1e-3) - 2*floor(v(CODE)/32 + 1e-3))
bb5 b5 VSS v = v(DVDD)*(floor(v(CODE)/32 + 1e-3) - 2*floor(v(CODE)/64 + 1e-3))

* held by kit buffers on DVDD, as the logic's own outputs
xb0 TRIM0 b0 DVDD VSS sg13g2_buf_1
xb1 TRIM1 b1 DVDD VSS sg13g2_buf_1
xb2 TRIM2 b2 DVDD VSS sg13g2_buf_1
xb3 TRIM3 b3 DVDD VSS sg13g2_buf_1
xb4 TRIM4 b4 DVDD VSS sg13g2_buf_1
xb5 TRIM5 b5 DVDD VSS sg13g2_buf_1
xcal CAL CALIN DVDD VSS sg13g2_buf_1
xeq EQ VSS DVDD VSS sg13g2_buf_1
xstb STB VSS DVDD VSS sg13g2_buf_1
.ends static_io
