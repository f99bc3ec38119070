frontend: quadrature and amplitude at the amplifier outputs
.include environment.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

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
set tune_i_p = xdut.ip
set tune_i_n = xdut.in
set tune_q_p = xdut.qp
set tune_q_n = xdut.qn
.include tune_search.inc

* the last 4 ns are measured, within 0.05 deg of the quadrature 8 ns later
save xdut.ip xdut.in xdut.qp xdut.qn xdut.xfe.filtered_p xdut.xfe.filtered_n vdd xdut.xrx.tail xdut.rx_p xdut.rx_n xdut.xfe.xharmonic.buffer_tail
+ xdut.xfe.xamplifier_i.tail1 xdut.xfe.xamplifier_i.tail4 xdut.xfe.xamplifier_i.tail6 xdut.xfe.xamplifier_i.tail_out
tran 20p 16n
let vi = v(xdut.ip) - v(xdut.in)
let vq = v(xdut.qp) - v(xdut.qn)
let vf = v(xdut.xfe.filtered_p) - v(xdut.xfe.filtered_n)
let headroom_receiver = v(vdd) - v(xdut.xrx.tail)
* source to the higher of the two drains, so the side nearer triode
let headroom_receiver_pair = v(xdut.xrx.tail) - (v(xdut.rx_p) + v(xdut.rx_n) + abs(v(xdut.rx_p) - v(xdut.rx_n)))/2
let headroom_buffer = v(vdd) - v(xdut.xfe.xharmonic.buffer_tail)
let headroom_stage1 = v(xdut.xfe.xamplifier_i.tail1)
let headroom_stage4 = v(xdut.xfe.xamplifier_i.tail4)
let headroom_stage6 = v(xdut.xfe.xamplifier_i.tail6)
let headroom_output = v(xdut.xfe.xamplifier_i.tail_out)
set wr_singlescale
set wr_vecnames
wrdata frontend.txt vi vq vf headroom_receiver headroom_receiver_pair headroom_buffer headroom_stage1 headroom_stage4 headroom_stage6 headroom_output

* sine of the same amplitude, nominal runs only
if mismatch_run < 0.5
  alterparam clock_amp = 0
  alterparam sine_amp = 0.1
  reset
  tran 20p 16n
  let vi = v(xdut.ip) - v(xdut.in)
  let vq = v(xdut.qp) - v(xdut.qn)
  wrdata sine.txt vi vq
end
.endc
.end
