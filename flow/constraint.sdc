current_design rajca_ctrl

# clock
create_clock -name clk -period 166.667 [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions
# Both clock edges launch and capture them. The strobe follows a CLK edge by a
# few ns through the level shifter and clock_gen, and the decision reaches dvdd
# within 4 ns of it, so 20 ns leaves room. A new decision never reaches the
# logic sooner than 2 ns after the CLK edge that samples the old one.
set decisions [get_ports {dh dl}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $decisions
set_input_delay -clock clk -max 20.0 $decisions
set_input_delay -clock clk -min 2.0 $decisions
set_input_delay -clock clk -clock_fall -max 20.0 -add_delay $decisions
set_input_delay -clock clk -clock_fall -min 2.0 -add_delay $decisions

# reset
# rst_n is asynchronous and is released through the two-stage synchroniser,
# so its path from the port is cut.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs
# Every output must be through a level shifter (5 ns) or across the macro edge
# before the next CLK edge of either polarity, which 10 ns covers. The mode
# inputs of a level shifter are 6 fF of gate, and DOUT, DVALID and RAW leave
# the macro on longer wires.
set modes [get_ports {track1_n track2_n xfer2 conv1 conv2}]
set words [get_ports {dout[*] dvalid raw[*]}]
set_load 0.01 $modes
set_load 0.05 $words
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 10.0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
