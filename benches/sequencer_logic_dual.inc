* two-lane wake-up sequencer as a logic model: its RTL in Icarus through d_cosim, its outputs driven by kit cells
* every bridge's delay is set, since XSPICE defaults to 1 ns; the model's 0.3 ns stands for the gate and clock-to-q
.model sequencer_dual_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model sequencer_dual_rtl d_cosim simulation="./sequencer_dual_bridge.so" sim_args=["./wake_sequencer_dual_logic.vvp"] delay=300p
.model sequencer_dual_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
asequencer_dual_in [pd_a pd_b ctl_clk] [pd_a_logic pd_b_logic ctl_clk_logic] sequencer_dual_sense
asequencer_dual [pd_a_logic pd_b_logic ctl_clk_logic]
+ [en_bias_logic en_filter_logic en_front_a_logic en_back_a_logic ready_a_logic en_front_b_logic en_back_b_logic ready_b_logic]
+ sequencer_dual_rtl
asequencer_dual_out [en_bias_logic en_filter_logic en_front_a_logic en_back_a_logic ready_a_logic en_front_b_logic en_back_b_logic ready_b_logic]
+ [en_bias_in en_filter_in en_front_a_in en_back_a_in ready_a_in en_front_b_in en_back_b_in ready_b_in]
+ sequencer_dual_drive

* output cells of drive 1, like the flops' and the or2 cells' outputs in the synthesized netlist
* The deck's search_en turns both lanes on through the or2 cells for the tuning search, since
* d_cosim holds the enables low until the transient.
xsequencer_bias en_bias_in search_en 0 0 vdd vdd en_bias sky130_fd_sc_hd__or2_1
xsequencer_filter en_filter_in search_en 0 0 vdd vdd en_filter sky130_fd_sc_hd__or2_1
xsequencer_front_a en_front_a_in search_en 0 0 vdd vdd en_front_a sky130_fd_sc_hd__or2_1
xsequencer_back_a en_back_a_in search_en 0 0 vdd vdd en_back_a sky130_fd_sc_hd__or2_1
xsequencer_ready_a ready_a_in 0 0 vdd vdd ready_a sky130_fd_sc_hd__buf_1
xsequencer_front_b en_front_b_in search_en 0 0 vdd vdd en_front_b sky130_fd_sc_hd__or2_1
xsequencer_back_b en_back_b_in search_en 0 0 vdd vdd en_back_b sky130_fd_sc_hd__or2_1
xsequencer_ready_b ready_b_in 0 0 vdd vdd ready_b sky130_fd_sc_hd__buf_1
