# Calibration search constraints
current_design cal_search

# Calibration clock of 20 MHz
set clock_period 50.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# STROBE is the clock gated by the state (strobe && !clk), so it leaves the block as a clock
# of its own; constrained as data it fails hold at the fast corner and cannot be repaired.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

# Comparator decision, 2 ns after the strobe that rises with the falling clock edge
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports cmp]

# Enable and external code
set_input_delay -clock clk 10.0 [get_ports {cal_en code_ext[*]}]

# Reset release is synchronised inside
set_false_path -from [get_ports rst_n]

# Controls of the analog blocks and the output pins
set_output_delay -clock clk 10.0 [get_ports {code[*] done cal_ok feed_short det_en quiet cmp_en trk_a trk_b swap trim[*] take}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]

# Derate of 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
