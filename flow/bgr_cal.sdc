current_design bgr_cal

# the clock runs at 1 MHz; it is timed at 100 ns, so that a tenfold margin stands behind every slack
set clk_period 100
set io_delay [expr {0.2 * $clk_period}]

create_clock -name CLK -period $clk_period [get_ports CLK]

# CMP comes from the latch that STB fires on the falling edge, so it is launched from that edge
set_input_delay $io_delay -clock CLK -clock_fall [get_ports CMP]

# REL clears every register at once and may rise at any time: until release_sync has passed it through,
# every register but the synchronizer's first stage is fed its own reset value, so REL is not timed
set_false_path -from [get_ports REL]

set_output_delay $io_delay -clock CLK [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {CMP REL}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
