standby: supply current with pd asserted and both clocks running
.param freq=1.0e9
.include environment.inc
.include search_copy.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice
.include ../build/rtl/wake_sequencer.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
xsequencer pd ctl_clk en_bias en_front en_back ready vdd 0 wake_sequencer
vctl ctl_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpd pd 0 {vdd}

* code (11, 11)
vcode9 c9 0 0
vcode8 c8 0 {vdd}
vcode7 c7 0 0
vcode6 c6 0 {vdd}
vcode5 c5 0 {vdd}
vcode4 c4 0 0
vcode3 c3 0 {vdd}
vcode2 c2 0 0
vcode1 c1 0 {vdd}
vcode0 c0 0 {vdd}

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
