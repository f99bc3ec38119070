model after_ac: summing filter and buffer at every word, harmonics one to fifteen
.include blocks.inc

* Every operating point of this deck fails the direct Newton iteration and ends in gmin stepping,
* so it starts there. The printed figures are the same to every digit.
.options noopiter

rrx vdd ib_rx 10k
ramp vdd ib_amp 10k

* tree gates balanced at the amplifier level, ac on the I gates, code (15, 0)
vgate_ip ip 0 dc @LEVEL@ ac 0.5
vgate_in in 0 dc @LEVEL@ ac 0.5 180
vgate_qp qp 0 @LEVEL@
vgate_qn qn 0 @LEVEL@
.include back_end.inc

.control
set num_threads=1
op
let level = (v(filter_p) + v(filter_n))/2
echo "level $&level"
destroy all
let top = 15*freq_hz
let word = 0
while word < 16
  let set_word = word
.include ../../benches/tune_sources.inc
  ac lin 15 $&freq_hz $&top
  let filter_gain = (v(filter_p) - v(filter_n))/(v(mod_p) - v(mod_n))
  let buffer_gain = (v(out_p) - v(out_n))/(v(filter_p) - v(filter_n))
  let index = 0
  while index < 15
    let filter_re = real(filter_gain[index])
    let filter_im = imag(filter_gain[index])
    let buffer_re = real(buffer_gain[index])
    let buffer_im = imag(buffer_gain[index])
    let harmonic = index + 1
    echo "gain $&word $&harmonic $&filter_re $&filter_im $&buffer_re $&buffer_im"
    let index = index + 1
  end
  destroy all
  let word = word + 1
end
.endc
.end
