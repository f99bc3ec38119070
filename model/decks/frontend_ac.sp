model frontend_ac: polyphase transfer at every tuning word
.include ../../benches/environment.inc
.include ../../circuits/front_end.spice
.include ../../circuits/phase_rotator.spice

* Every operating point of this deck fails the direct Newton iteration and ends in gmin stepping,
* so it starts there. The printed figures are the same to every digit.
.options noopiter

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* code (15, 0), as the benches search the word at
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
op
let level_i = (v(xdut.xfe.i_p) + v(xdut.xfe.i_n))/2
let level_q = (v(xdut.xfe.q_p) + v(xdut.xfe.q_n))/2
echo "levels $&level_i $&level_q"
destroy all

* transfer from the receiver output to the polyphase and amplifier outputs
let word = 0
while word < 16
  let set_word = word
.include ../../benches/tune_sources.inc
  ac lin 1 $&freq_hz $&freq_hz
  let rx = v(xdut.rx_p) - v(xdut.rx_n)
  let ti = (v(xdut.xfe.i_p) - v(xdut.xfe.i_n))/rx
  let tq = (v(xdut.xfe.q_p) - v(xdut.xfe.q_n))/rx
  let ai = (v(xdut.ip) - v(xdut.in))/rx
  let aq = (v(xdut.qp) - v(xdut.qn))/rx
  let ti_re = real(ti)
  let ti_im = imag(ti)
  let tq_re = real(tq)
  let tq_im = imag(tq)
  let ai_re = real(ai)
  let ai_im = imag(ai)
  let aq_re = real(aq)
  let aq_im = imag(aq)
  echo "word $&word $&ti_re $&ti_im $&tq_re $&tq_im $&ai_re $&ai_im $&aq_re $&aq_im"
  destroy all
  let word = word + 1
end
.endc
.end
