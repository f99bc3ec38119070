ripple: output phase against a sine on the supply
.include environment.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* code (15, 0)
vcode9 c9 0 0
vcode8 c8 0 {vdd}
vcode7 c7 0 {vdd}
vcode6 c6 0 {vdd}
vcode5 c5 0 {vdd}
vcode4 c4 0 0
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0

.control
set num_threads=1
set tune_i_p = xdut.ip
set tune_i_n = xdut.in
set tune_q_p = xdut.qp
set tune_q_n = xdut.qn
.include tune_search.inc

* 10 mV peak at an eighth of the clock, between the control clock and the lane clock,
* so that one ripple period holds eight whole clock cycles
let ripple_hz = freq_hz/8
alterparam ripple_amp = 0.01
alterparam ripple_freq = $&ripple_hz
reset

* the last four ripple periods are read, after the output has settled
save out_p out_n vdd
tran 20p 100n
let vout = v(out_p) - v(out_n)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt vout vsupply
.endc
.end
