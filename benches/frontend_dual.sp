frontend_dual: quadrature and amplitude at the amplifier outputs of both lanes
.include environment.inc
.include ../circuits/phase_rotator_dual.spice

* lane a drives the environment's latch, lane b a copy of it
xdut vdd 0 clk_p clk_n t3 t2 t1 t0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 iref
+ en_bias en_filter en_front_a en_back_a en_front_b en_back_b out_p out_n out_b_p out_b_n phase_rotator_dual
xlatch_b data_p data_n out_b_p out_b_n latch_b_p latch_b_n bench_vdd 0 cml_latch
cwire_b_p out_b_p 0 20f
cwire_b_n out_b_n 0 20f

* both lanes awake
ven_bias en_bias 0 {vdd}
ven_filter en_filter 0 {vdd}
ven_front_a en_front_a 0 {vdd}
ven_back_a en_back_a 0 {vdd}
ven_front_b en_front_b 0 {vdd}
ven_back_b en_back_b 0 {vdd}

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
set tune_i_p = xdut.xlane_a.ip
set tune_i_n = xdut.xlane_a.in
set tune_q_p = xdut.xlane_a.qp
set tune_q_n = xdut.xlane_a.qn
.include tune_search.inc

* the last 4 ns are read, and the 4 ns before them show how far the figures still move
alter @vsoft_level[dc] = 1
save xdut.xlane_a.ip xdut.xlane_a.in xdut.xlane_a.qp xdut.xlane_a.qn xdut.xlane_b.ip xdut.xlane_b.in xdut.xlane_b.qp xdut.xlane_b.qn
tran 20p 24n
let vi_a = v(xdut.xlane_a.ip) - v(xdut.xlane_a.in)
let vq_a = v(xdut.xlane_a.qp) - v(xdut.xlane_a.qn)
let vi_b = v(xdut.xlane_b.ip) - v(xdut.xlane_b.in)
let vq_b = v(xdut.xlane_b.qp) - v(xdut.xlane_b.qn)
set wr_singlescale
set wr_vecnames
wrdata frontend.txt vi_a vq_a vi_b vq_b

* 200 mVppd sine and 800 mVppd square, the ends of the pin's range, nominal runs only
if mismatch_run < 0.5
  alter @vclock_level[dc] = 0
  alter @vsine_level[dc] = 0.05
  tran 20p 24n
  let vi_a = v(xdut.xlane_a.ip) - v(xdut.xlane_a.in)
  let vq_a = v(xdut.xlane_a.qp) - v(xdut.xlane_a.qn)
  let vi_b = v(xdut.xlane_b.ip) - v(xdut.xlane_b.in)
  let vq_b = v(xdut.xlane_b.qp) - v(xdut.xlane_b.qn)
  wrdata sine.txt vi_a vq_a vi_b vq_b

  alter @vclock_level[dc] = 0.2
  alter @vsine_level[dc] = 0
  tran 20p 24n
  let vi_a = v(xdut.xlane_a.ip) - v(xdut.xlane_a.in)
  let vq_a = v(xdut.xlane_a.qp) - v(xdut.xlane_a.qn)
  let vi_b = v(xdut.xlane_b.ip) - v(xdut.xlane_b.in)
  let vq_b = v(xdut.xlane_b.qp) - v(xdut.xlane_b.qn)
  wrdata large.txt vi_a vq_a vi_b vq_b
end
.endc
.end
