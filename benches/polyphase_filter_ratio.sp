polyphase_filter: |Q/I| at the best tuning word, 1 GHz
.include ../circuits/limiting_amplifier.spice
.include ../circuits/amplifier_bias.spice

vdd vdd 0 {vdd}

* driven from 700 ohm per side, about the harmonic filter's buffer load, at its 0.3 V common mode
vsource_p source_p 0 dc 0.3 ac 0.5
vsource_n source_n 0 dc 0.3 ac 0.5 180
rsource_p source_p inp 700
rsource_n source_n inn 700

.param tune_b0=0 tune_b1=0 tune_b2=0 tune_b3=0
vtune0 t0 0 dc {vdd*tune_b0}
vtune1 t1 0 dc {vdd*tune_b1}
vtune2 t2 0 dc {vdd*tune_b2}
vtune3 t3 0 dc {vdd*tune_b3}

xdut inp inn ip in qp qn t3 t2 t1 t0 0 polyphase_filter

* loaded by the two amplifiers and their bias, as in the front end
ibias ib_amp 0 200u
xbias ib_amp nbias vdd 0 amplifier_bias
xamplifier_i ip in amplified_ip amplified_in nbias vdd 0 limiting_amplifier
xamplifier_q qp qn amplified_qp amplified_qn nbias vdd 0 limiting_amplifier

.csparam freq_hz={freq}
.csparam supply={vdd}

.control
set num_threads=1
let best_word = 0
let best_error = 1e9
let best_ratio = 0
let word = 0
while word < 16
  let set_word = word
.include tune_sources.inc
  ac lin 1 $&freq_hz $&freq_hz
  let ratio = mag(v(qp) - v(qn))/mag(v(ip) - v(in))
  let error = abs(ln(ratio))
  if error < best_error
    let best_error = error
    let best_word = word
    let best_ratio = ratio
  end
  destroy all
  let word = word + 1
end
let ratio_db = 20*log10(best_ratio)
print best_word
print ratio_db
.endc
.end
