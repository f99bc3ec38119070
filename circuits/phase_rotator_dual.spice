.include amplifier_bias.spice
.include filter_bias.spice

.subckt rotator_lane i_p i_n q_p q_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 t3 t2 t1 t0 nbias pbias en_front en_back out_p out_n vdd vss bias_wire=17f

* bias
* Each lane takes the shared gate lines through about 7 kohm and 0.5 pF of its own, which keep
* the charge that its switched branches move at a wake or sleep off the other lane. With source
* switches on joined lines the resting lane's edges moved 15.9 deg, and 0.6 deg with drain
* switches and these filters. More resistance or decoupling on the shared lines slows the wake-up,
* since only the 50 uA reference charges them.
xr_nbias nbias lane_nbias vss sky130_fd_pr__res_high_po w=0.35 l=7
xc_lane_nbias lane_nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xr_pbias pbias lane_pbias vss sky130_fd_pr__res_high_po w=0.35 l=7
xc_lane_pbias lane_pbias vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbias lane_nbias lane_pbias en_front en_back ib_amp ib_mod ib_buf vdd vss bias_lane
* the amplifier diode is drawn between the lane's own pair
xamplifier_bias ib_amp amplifier_nbias vdd vss amplifier_bias

* amplifiers
xamplifier_i i_p i_n ip in amplifier_nbias vdd vss limiting_amplifier
xamplifier_q q_p q_n qp qn amplifier_nbias vdd vss limiting_amplifier

* back end
xmod ip in qp qn c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 mod_p mod_n ib_mod vdd vss vector_modulator
xfilter mod_p mod_n filter_p filter_n t3 t2 t1 t0 ib_buf vdd vss summing_filter
xbuf filter_p filter_n out_p out_n ib_buf vdd vss output_buffer

* wire estimates
* The amplifier bias line is the drawn track from the diode to both amplifiers, longer in
* lane b, whose diode sits below the filter. The rest are as in the single-lane macro.
cw_amplifier_nbias amplifier_nbias vss {bias_wire}
cw_ib_amp ib_amp vss 25f
cw_ib_mod ib_mod vss 15f
cw_ib_buf ib_buf vss 15f
cw_ip ip vss 6f
cw_in in vss 6f
cw_qp qp vss 6f
cw_qn qn vss 6f
cw_mod_p mod_p vss 6f
cw_mod_n mod_n vss 6f
cw_filter_p filter_p vss 6f
cw_filter_n filter_n vss 6f

.ends rotator_lane

.subckt phase_rotator_dual vdd vss clk_p clk_n t3 t2 t1 t0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 iref en_bias en_filter en_front_a en_back_a en_front_b en_back_b out_a_p out_a_n out_b_p out_b_n

* shared bias, on while either lane's front enable is
xbias iref en_bias en_filter ib_rx ib_filter nbias pbias vdd vss bias_gate

* shared clock path
xrx clk_p clk_n rx_p rx_n ib_rx vdd vss clock_receiver
xfilter_bias ib_filter vdd vss filter_bias
xharmonic rx_p rx_n filtered_p filtered_n t3 t2 t1 t0 ib_filter vdd vss harmonic_filter
xpolyphase filtered_p filtered_n i_p i_n q_p q_n t3 t2 t1 t0 vss polyphase_filter

* lanes
xlane_a i_p i_n q_p q_n a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 t3 t2 t1 t0 nbias pbias en_front_a en_back_a out_a_p out_a_n vdd vss rotator_lane bias_wire=17f
xlane_b i_p i_n q_p q_n b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 t3 t2 t1 t0 nbias pbias en_front_b en_back_b out_b_p out_b_n vdd vss rotator_lane bias_wire=27f

* wire estimates
* bias lines about 150 um, the receiver join about 60 um
cw_ib_rx ib_rx vss 15f
cw_nbias nbias vss 15f
cw_pbias pbias vss 15f
cw_rx_p rx_p vss 6f
cw_rx_n rx_n vss 6f
* drawn tracks of the two-lane core, with the bias line from the gate block on ib_filter
cw_ib_filter ib_filter vss 19f
cw_filtered_p filtered_p vss 15.2f
cw_filtered_n filtered_n vss 16.6f
cw_i_p i_p vss 9.9f
cw_i_n i_n vss 10f
cw_q_p q_p vss 9.7f
cw_q_n q_n vss 10f

.ends phase_rotator_dual
