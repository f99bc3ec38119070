* wake-up sequencer as a logic model: its RTL in Icarus through d_cosim, its outputs driven by kit cells
* every bridge's delay is set, since XSPICE defaults to 1 ns; the model's 0.3 ns stands for the gate and clock-to-q
.model sequencer_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model sequencer_rtl d_cosim simulation="./sequencer_bridge.so" sim_args=["./wake_sequencer_logic.vvp"] delay=300p
.model sequencer_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
asequencer_in [pd ctl_clk] [pd_logic ctl_clk_logic] sequencer_sense
asequencer [pd_logic ctl_clk_logic] [en_bias_logic en_front_logic en_back_logic ready_logic] sequencer_rtl
asequencer_out [en_bias_logic en_front_logic en_back_logic ready_logic] [en_bias_in en_front_in en_back_in ready_in] sequencer_drive

* output cells of drive 1, like the flops' outputs in the synthesized netlist
* The deck's search_en turns the macro on through the or2 cells for the tuning search, since
* d_cosim holds the enables low until the transient.
xsequencer_bias en_bias_in search_en 0 0 vdd vdd en_bias sky130_fd_sc_hd__or2_1
xsequencer_front en_front_in search_en 0 0 vdd vdd en_front sky130_fd_sc_hd__or2_1
xsequencer_back en_back_in search_en 0 0 vdd vdd en_back sky130_fd_sc_hd__or2_1
xsequencer_ready ready_in 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
