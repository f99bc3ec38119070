power_dual: supply with both lanes awake and with each lane asleep, at the full-scale code
.include environment.inc
.include ../circuits/phase_rotator_dual.spice

* lane a drives the environment's latch, lane b a copy of it
xdut vdd 0 clk_p clk_n t3 t2 t1 t0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 iref
+ en_bias en_filter en_front_a en_back_a en_front_b en_back_b out_p out_n out_b_p out_b_n phase_rotator_dual
xlatch_b data_p data_n out_b_p out_b_n latch_b_p latch_b_n bench_vdd 0 cml_latch
cwire_b_p out_b_p 0 20f
cwire_b_n out_b_n 0 20f

* states
* Lane a sleeps first while lane b runs from the start, then wakes in the sequencer's order, and
* lane b then sleeps. Each lane that runs alone has run since before the other one's last change,
* so only a sleep disturbs it.
.param wake_a=24n settle_a=50n sleep_b={wake_a+settle_a} edge=100p
.csparam power_stop={sleep_b+30n}
ven_bias en_bias 0 {vdd}
ven_filter en_filter 0 {vdd}
ven_front_a en_front_a 0 pwl(0 0 {wake_a} 0 {wake_a+edge} {vdd})
ven_back_a en_back_a 0 pwl(0 0 {wake_a+20n} 0 {wake_a+20n+edge} {vdd})
ven_front_b en_front_b 0 pwl(0 {vdd} {sleep_b} {vdd} {sleep_b+edge} 0)
ven_back_b en_back_b 0 pwl(0 {vdd} {sleep_b} {vdd} {sleep_b+edge} 0)

* code (15, 0) on both lanes
vcode_a9 a9 0 0
vcode_a8 a8 0 {vdd}
vcode_a7 a7 0 {vdd}
vcode_a6 a6 0 {vdd}
vcode_a5 a5 0 {vdd}
vcode_a4 a4 0 0
vcode_a3 a3 0 0
vcode_a2 a2 0 0
vcode_a1 a1 0 0
vcode_a0 a0 0 0
vcode_b9 b9 0 0
vcode_b8 b8 0 {vdd}
vcode_b7 b7 0 {vdd}
vcode_b6 b6 0 {vdd}
vcode_b5 b5 0 {vdd}
vcode_b4 b4 0 0
vcode_b3 b3 0 0
vcode_b2 b2 0 0
vcode_b1 b1 0 0
vcode_b0 b0 0 0

.control
set num_threads=1
* lane b is the one awake at the operating point
set tune_i_p = xdut.xlane_b.ip
set tune_i_n = xdut.xlane_b.in
set tune_q_p = xdut.xlane_b.qp
set tune_q_n = xdut.xlane_b.qn
.include tune_search.inc

* the bias branches of each lane, by their schematic names
save vdd vdd#branch out_p out_n out_b_p out_b_n en_front_a en_back_a en_front_b en_back_b
+ @m.xdut.xlane_a.xbias.xm_amp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xlane_a.xbias.xm_mod.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xlane_a.xbias.xm_buf.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xlane_b.xbias.xm_amp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xlane_b.xbias.xm_mod.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xlane_b.xbias.xm_buf.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20p $&power_stop
let vsupply = v(vdd)
let isupply = -vdd#branch
let vout_a = v(out_p) - v(out_n)
let vout_b = v(out_b_p) - v(out_b_n)
let ibias_a_amp = @m.xdut.xlane_a.xbias.xm_amp.msky130_fd_pr__nfet_01v8_lvt[id]
let ibias_a_mod = @m.xdut.xlane_a.xbias.xm_mod.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias_a_buf = @m.xdut.xlane_a.xbias.xm_buf.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias_b_amp = @m.xdut.xlane_b.xbias.xm_amp.msky130_fd_pr__nfet_01v8_lvt[id]
let ibias_b_mod = @m.xdut.xlane_b.xbias.xm_mod.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias_b_buf = @m.xdut.xlane_b.xbias.xm_buf.msky130_fd_pr__pfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata power.txt vsupply isupply vout_a vout_b en_front_a en_back_a en_front_b en_back_b
+ ibias_a_amp ibias_a_mod ibias_a_buf ibias_b_amp ibias_b_mod ibias_b_buf
.endc
.end
