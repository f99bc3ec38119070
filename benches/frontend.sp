frontend: quadrature and amplitude at the amplifier outputs
.include environment.inc
.include ../circuits/front_end.spice

* the macro up to the modulator, wired as in phase_rotator
xbias iref en_bias en_front ib_rx ib_filter nbias pbias vdd 0 bias_gate
xbias_lane nbias pbias en_front en_back ib_amp ib_mod ib_buf vdd 0 bias_lane
xrx clk_p clk_n rx_p rx_n ib_rx vdd 0 clock_receiver
xfe rx_p rx_n t3 t2 t1 t0 ip in qp qn ib_filter ib_amp vdd 0 front_end
xmod ip in qp qn c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 mod_p mod_n ib_mod vdd 0 vector_modulator
cw_ib_rx ib_rx 0 15f
cw_ib_filter ib_filter 0 15f
cw_ib_amp ib_amp 0 15f
cw_ib_mod ib_mod 0 15f
cw_ib_buf ib_buf 0 15f
cw_rx_p rx_p 0 6f
cw_rx_n rx_n 0 6f
cw_ip ip 0 6f
cw_in in 0 6f
cw_qp qp 0 6f
cw_qn qn 0 6f
cw_mod_p mod_p 0 6f
cw_mod_n mod_n 0 6f
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* summing filter input
* The neutralized tree pairs leave no path from the modulator output back to its gates, so the
* deck ends at the summing filter's first pole, its word inverters and bank copied from summing_filter.
xm_word_p3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n3 tb3 t3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_word_p2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n2 tb2 t2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_word_p1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n1 tb1 t1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_word_p0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n0 tb0 t0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbank1_p mod_p first_p tb3 tb2 tb1 tb0 vdd 0 pfet_tuning_bank scale=6 lf=2.891 l0=18.167 l1=8.53 l2=3.764 l3=1.395
xbank1_n mod_n first_n tb3 tb2 tb1 tb0 vdd 0 pfet_tuning_bank scale=6 lf=2.891 l0=18.167 l1=8.53 l2=3.764 l3=1.395
xc1_p first_p 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_n first_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw_first_p first_p 0 3f
cw_first_n first_n 0 3f

* the lane latch of the environment, held in track, since its clock inputs would float here
vout_p out_p 0 {vdd-0.3}
vout_n out_n 0 {vdd-0.5}

* buffer diode, which takes ib_buf in the macro
xm_buffer_diode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
set tune_i_p = ip
set tune_i_n = in
set tune_q_p = qp
set tune_q_n = qn
.include tune_search.inc

* the last 4 ns are measured, and the 4 ns before them show how far the figures still move
alter @vsoft_level[dc] = 1
save ip in qp qn xfe.filtered_p xfe.filtered_n vdd xrx.tail rx_p rx_n xfe.xharmonic.buffer_tail
+ xfe.xamplifier_i.tail1 xfe.xamplifier_i.tail4 xfe.xamplifier_i.tail6 xfe.xamplifier_i.tail_out
tran 20p 24n
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vf = v(xfe.filtered_p) - v(xfe.filtered_n)
let headroom_receiver = v(vdd) - v(xrx.tail)
* source to the higher of the two drains, so the side nearer triode
let headroom_receiver_pair = v(xrx.tail) - (v(rx_p) + v(rx_n) + abs(v(rx_p) - v(rx_n)))/2
let headroom_buffer = v(vdd) - v(xfe.xharmonic.buffer_tail)
let headroom_stage1 = v(xfe.xamplifier_i.tail1)
let headroom_stage4 = v(xfe.xamplifier_i.tail4)
let headroom_stage6 = v(xfe.xamplifier_i.tail6)
let headroom_output = v(xfe.xamplifier_i.tail_out)
set wr_singlescale
set wr_vecnames
wrdata frontend.txt vi vq vf headroom_receiver headroom_receiver_pair headroom_buffer headroom_stage1 headroom_stage4 headroom_stage6 headroom_output

* 200 mVppd sine and 800 mVppd square, the ends of the pin's range, nominal runs only
if mismatch_run < 0.5
  alter @vclock_level[dc] = 0
  alter @vsine_level[dc] = 0.05
  tran 20p 24n
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  wrdata sine.txt vi vq

  alter @vclock_level[dc] = 0.2
  alter @vsine_level[dc] = 0
  tran 20p 24n
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  wrdata large.txt vi vq
end
.endc
.end
