standby_dual: supply current with both pd asserted and both clocks running
.param freq=1.0e9
.include environment.inc
.include search_copy.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator_dual.spice
.include ../build/rtl/wake_sequencer_dual.spice

* lane a drives the environment's latch, lane b a copy of it
xdut vdd 0 clk_p clk_n t3 t2 t1 t0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 iref
+ en_bias en_filter en_front_a en_back_a en_front_b en_back_b out_p out_n out_b_p out_b_n phase_rotator_dual
xlatch_b data_p data_n out_b_p out_b_n latch_b_p latch_b_n bench_vdd 0 cml_latch
cwire_b_p out_b_p 0 20f
cwire_b_n out_b_n 0 20f
xsequencer pd_a pd_b ctl_clk en_bias en_filter en_front_a en_back_a ready_a en_front_b en_back_b ready_b vdd 0
+ wake_sequencer_dual
vctl ctl_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpd_a pd_a 0 {vdd}
vpd_b pd_b 0 {vdd}

* code (11, 11) on both lanes
vcode_a9 a9 0 0
vcode_a8 a8 0 {vdd}
vcode_a7 a7 0 0
vcode_a6 a6 0 {vdd}
vcode_a5 a5 0 {vdd}
vcode_a4 a4 0 0
vcode_a3 a3 0 {vdd}
vcode_a2 a2 0 0
vcode_a1 a1 0 {vdd}
vcode_a0 a0 0 {vdd}
vcode_b9 b9 0 0
vcode_b8 b8 0 {vdd}
vcode_b7 b7 0 0
vcode_b6 b6 0 {vdd}
vcode_b5 b5 0 {vdd}
vcode_b4 b4 0 0
vcode_b3 b3 0 {vdd}
vcode_b2 b2 0 0
vcode_b1 b1 0 {vdd}
vcode_b0 b0 0 {vdd}

.control
set num_threads=1
set tune_i_p = search_ip
set tune_i_n = search_in
set tune_q_p = search_qp
set tune_q_n = search_qn
.include tune_search.inc
alterparam search_on = 0
reset

* five control cycles after 10 ns of start-up
save vdd#branch
tran 20p 60n
meas tran supply_a avg vdd#branch from=10n to=60n
let supply_ua = -1e6*supply_a

* two control cycles against the two before them, to show the current has settled
meas tran early_a avg vdd#branch from=20n to=40n
meas tran late_a avg vdd#branch from=40n to=60n
let settle_drift_ua = 1e6*abs(late_a - early_a)
print supply_ua settle_drift_ua
.endc
.end
