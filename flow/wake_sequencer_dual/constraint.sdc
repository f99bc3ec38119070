current_design wake_sequencer_dual

# control clock
create_clock -name ctl_clk -period 10 [get_ports ctl_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ctl_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ctl_clk]

# macro boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]
set_output_delay -clock ctl_clk -max 2.0 [all_outputs]
set_output_delay -clock ctl_clk -min 0.0 [all_outputs]

# power-down
# Each pd is released with no relation to ctl_clk, and the first synchronizer
# stages take any runt edge or recovery miss. Its fan-out to the resets and the
# clock gate is still bounded to half a period, and its removal check is not timed.
set_input_delay -clock ctl_clk -max 2.0 [get_ports {pd_a pd_b}]
set_input_delay -clock ctl_clk -min 0.0 [get_ports {pd_a pd_b}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd_a pd_b}]
set_false_path -hold -from [get_ports {pd_a pd_b}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
