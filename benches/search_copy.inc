* search copy of the receiver and front end, biased on from the bench supply, because the
* sequencer's flops have no defined operating point for the ac sweep; it is switched off after the search
.param search_on=1
vsearch_en search_en 0 {vdd*search_on}
vsearch_clkp search_src_p 0 dc {clock_cm} ac 0.5
vsearch_clkn search_src_n 0 dc {clock_cm} ac 0.5 180
rsearch_clkp search_src_p search_clk_p 50
rsearch_clkn search_src_n search_clk_n 50
xsearch_ref search_iref ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsearch_bias search_iref search_en search_en search_ib_rx search_ib_filter search_nbias search_pbias bench_vdd 0 bias_gate
xsearch_bias_lane search_nbias search_pbias search_en search_en search_ib_amp search_ib_mod search_ib_buf bench_vdd 0 bias_lane
xsearch_rx search_clk_p search_clk_n search_rx_p search_rx_n search_ib_rx bench_vdd 0 clock_receiver
xsearch_fe search_rx_p search_rx_n t3 t2 t1 t0 search_ip search_in search_qp search_qn search_ib_filter search_ib_amp bench_vdd 0 front_end
rsearch_mod search_ib_mod 0 10k
rsearch_buf search_ib_buf 0 10k
csearch_ip search_ip 0 120f
csearch_in search_in 0 120f
csearch_qp search_qp 0 120f
csearch_qn search_qn 0 120f
