.subckt phase_rotator vdd vss clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n

* bias
* With one lane the shared branches follow the lane's front enable.
xbias iref en_bias en_front ib_rx ib_filter nbias pbias vdd vss bias_gate
xbias_lane nbias pbias en_front en_back ib_amp ib_mod ib_buf vdd vss bias_lane

* clock path
xrx clk_p clk_n rx_p rx_n ib_rx vdd vss clock_receiver
xfe rx_p rx_n t3 t2 t1 t0 ip in qp qn ib_filter ib_amp vdd vss front_end
xmod ip in qp qn c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 mod_p mod_n ib_mod vdd vss vector_modulator
* three poles on the word and two gain stages, biased from the buffer's diode
xfilter mod_p mod_n filter_p filter_n t3 t2 t1 t0 ib_buf vdd vss summing_filter
xbuf filter_p filter_n out_p out_n ib_buf vdd vss output_buffer

* wire estimates, bias lines about 150 um and block joins about 60 um
cw_ib_rx ib_rx vss 15f
cw_ib_filter ib_filter vss 15f
cw_ib_amp ib_amp vss 15f
cw_ib_mod ib_mod vss 15f
cw_ib_buf ib_buf vss 15f
cw_rx_p rx_p vss 6f
cw_rx_n rx_n vss 6f
cw_ip ip vss 6f
cw_in in vss 6f
cw_qp qp vss 6f
cw_qn qn vss 6f
cw_mod_p mod_p vss 6f
cw_mod_n mod_n vss 6f
cw_filter_p filter_p vss 6f
cw_filter_n filter_n vss 6f

.ends phase_rotator
