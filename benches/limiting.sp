limiting: tuning residue left by the amplifiers, with the word one step off its best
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

* the next word up, or down from the top of the range
let off_word = best_word + 1
if best_word > 14.5
  let off_word = best_word - 1
end
let set_word = off_word
.include tune_word.inc
reset
print off_word

save xdut.ip xdut.in xdut.qp xdut.qn xdut.xfe.i_p xdut.xfe.i_n xdut.xfe.q_p xdut.xfe.q_n
tran 20p 24n
let vi = v(xdut.ip) - v(xdut.in)
let vq = v(xdut.qp) - v(xdut.qn)
let filter_i = v(xdut.xfe.i_p) - v(xdut.xfe.i_n)
let filter_q = v(xdut.xfe.q_p) - v(xdut.xfe.q_n)
set wr_singlescale
set wr_vecnames
wrdata limiting.txt vi vq filter_i filter_q
.endc
.end
