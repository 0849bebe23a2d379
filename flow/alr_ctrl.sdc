# alr_ctrl timing

# Clock
create_clock -name CLK -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the ports from the registers' mean clock arrival
# Before the tree this is plain '-clock CLK'; the post-tree step reads this
# file again with ::clock_tree_built set, which adds the reference pin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
