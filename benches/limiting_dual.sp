limiting: tuning residue of both lanes' amplifiers, four inputs on the filter, word one step off
.include environment.inc
.include ../circuits/phase_rotator_dual.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 iref en_bias en_filter en_front_a en_back_a en_front_b en_back_b out_a_p out_a_n out_b_p out_b_n phase_rotator_dual
ven_bias en_bias 0 {vdd}
ven_filter en_filter 0 {vdd}
ven_front_a en_front_a 0 {vdd}
ven_back_a en_back_a 0 {vdd}
ven_front_b en_front_b 0 {vdd}
ven_back_b en_back_b 0 {vdd}

* both lanes at code (11, 11)
vcodea9 a9 0 0
vcodea8 a8 0 {vdd}
vcodea7 a7 0 0
vcodea6 a6 0 {vdd}
vcodea5 a5 0 {vdd}
vcodea4 a4 0 0
vcodea3 a3 0 {vdd}
vcodea2 a2 0 0
vcodea1 a1 0 {vdd}
vcodea0 a0 0 {vdd}
vcodeb9 b9 0 0
vcodeb8 b8 0 {vdd}
vcodeb7 b7 0 0
vcodeb6 b6 0 {vdd}
vcodeb5 b5 0 {vdd}
vcodeb4 b4 0 0
vcodeb3 b3 0 {vdd}
vcodeb2 b2 0 0
vcodeb1 b1 0 {vdd}
vcodeb0 b0 0 {vdd}

* second lane's latch load
xlatch_b data_p data_n out_b_p out_b_n latch_b_p latch_b_n bench_vdd 0 cml_latch
cwire_b_p out_b_p 0 20f
cwire_b_n out_b_n 0 20f

.control
set num_threads=1
set tune_i_p = xdut.xlane_a.ip
set tune_i_n = xdut.xlane_a.in
set tune_q_p = xdut.xlane_a.qp
set tune_q_n = xdut.xlane_a.qn
.include tune_search.inc

* the next word up, or down from the top of the range
let off_word = best_word + 1
if best_word > 14.5
  let off_word = best_word - 1
end
let set_word = off_word
.include tune_word.inc
reset
print off_word

save xdut.xlane_a.ip xdut.xlane_a.in xdut.xlane_a.qp xdut.xlane_a.qn xdut.xlane_b.ip xdut.xlane_b.in xdut.xlane_b.qp xdut.xlane_b.qn xdut.i_p xdut.i_n xdut.q_p xdut.q_n
tran 20p 24n
let vi = v(xdut.xlane_a.ip) - v(xdut.xlane_a.in)
let vq = v(xdut.xlane_a.qp) - v(xdut.xlane_a.qn)
let vi_b = v(xdut.xlane_b.ip) - v(xdut.xlane_b.in)
let vq_b = v(xdut.xlane_b.qp) - v(xdut.xlane_b.qn)
let filter_i = v(xdut.i_p) - v(xdut.i_n)
let filter_q = v(xdut.q_p) - v(xdut.q_n)
set wr_singlescale
set wr_vecnames
wrdata limiting.txt vi vq vi_b vq_b filter_i filter_q
.endc
.end
