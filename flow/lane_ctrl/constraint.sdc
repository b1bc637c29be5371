# Lane control constraints

current_design lane_ctrl

# Clock
create_clock -name clk -period 2.5 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port groups
set receiver_inputs [get_ports {rx_bits[*]}]
set receiver_outputs [get_ports {tm s1 b1[*] s2 b2[*] tx_bits[*]}]
set datapath_inputs [get_ports {rst_n trim_shift trim_sdi trim_update tx_start rx_start}]
set datapath_outputs [get_ports {trim_sdo trim_load_error tx_active tx_done rx_active frame_done error_count[*]}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 $receiver_outputs
set_load 0.010 $datapath_outputs
set_max_fanout 8 [current_design]

# Port budgets from the mean clock arrival at the registers
# Before the tree this is plain '-clock clk'. Afterwards a register clock pin near the mean arrival
# becomes the reference, because the receiver and the datapath registers sit on the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n is released synchronously to clk outside the block, so recovery and removal are timed like data.
set_input_delay {*}$outside -max 1.00 $datapath_inputs
set_input_delay {*}$outside -min 0.10 $datapath_inputs
set_input_delay {*}$outside -max 1.00 $receiver_inputs
set_input_delay {*}$outside -min 0.10 $receiver_inputs
set_output_delay {*}$outside -max 1.00 $datapath_outputs
set_output_delay {*}$outside -min 0.00 $datapath_outputs
set_output_delay {*}$outside -max 1.00 $receiver_outputs
set_output_delay {*}$outside -min 0.00 $receiver_outputs
