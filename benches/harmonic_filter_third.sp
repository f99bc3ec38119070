harmonic_filter: third harmonic at the outputs for a square drive
.include ../circuits/polyphase_filter.spice
.include ../circuits/tuning_bank.spice
.include ../circuits/limiting_amplifier.spice
.include ../circuits/amplifier_bias.spice

vdd vdd 0 {vdd}

* the receiver as a source behind its 300 ohm loads, 0 to 0.6 V per side, 60 ps edges
.param period={1/freq}
vsource_p source_p 0 dc 0.3 ac 0.5 pulse(0 0.6 0 60p 60p {period/2-60p} {period})
vsource_n source_n 0 dc 0.3 ac 0.5 180 pulse(0.6 0 0 60p 60p {period/2-60p} {period})
xr_source_p source_p inp 0 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr_source_n source_n inn 0 sky130_fd_pr__res_high_po w=5.73 l=4.1

.param tune_b0=0 tune_b1=0 tune_b2=0 tune_b3=0
vtune0 t0 0 dc {vdd*tune_b0}
vtune1 t1 0 dc {vdd*tune_b1}
vtune2 t2 0 dc {vdd*tune_b2}
vtune3 t3 0 dc {vdd*tune_b3}

* shared bias branch of the gated bias, 200 uA
ibias ib_amp 0 200u
xbias ib_amp nbias vdd 0 amplifier_bias

xdut inp inn filtered_p filtered_n t3 t2 t1 t0 ib_amp vdd 0 harmonic_filter

* the rest of the front end as load, and for the word
c_filtered_p filtered_p 0 5f
c_filtered_n filtered_n 0 5f
xpolyphase filtered_p filtered_n i_p i_n q_p q_n t3 t2 t1 t0 0 polyphase_filter
xamplifier_i i_p i_n ip in nbias vdd 0 limiting_amplifier
xamplifier_q q_p q_n qp qn nbias vdd 0 limiting_amplifier

.csparam freq_hz={freq}
.csparam supply={vdd}

.control
set num_threads=1

* word with |Q/I| at the amplifier outputs closest to one, as the front end picks it
let best_word = 0
let best_error = 1e9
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
  end
  destroy all
  let word = word + 1
end
let set_word = best_word
.include tune_sources.inc
print best_word

* twelve cycles, the last four analysed on a uniform 2 ps grid
let stop_time = 12/freq_hz
let start_time = 8/freq_hz
save source_p source_n filtered_p filtered_n
tran 2p $&stop_time
linearize source_p source_n filtered_p filtered_n
let window = time ge start_time
let drive = v(source_p) - v(source_n)
let output = v(filtered_p) - v(filtered_n)
let phase1 = 2*pi*freq_hz*time
let phase3 = 3*phase1
let drive1 = mean(window*drive*cos(phase1))^2 + mean(window*drive*sin(phase1))^2
let drive3 = mean(window*drive*cos(phase3))^2 + mean(window*drive*sin(phase3))^2
let output1 = mean(window*output*cos(phase1))^2 + mean(window*output*sin(phase1))^2
let output3 = mean(window*output*cos(phase3))^2 + mean(window*output*sin(phase3))^2
let drive_third_dbc = 10*log10(drive3/drive1)
let output_third_dbc = 10*log10(output3/output1)
let third_cut_db = drive_third_dbc - output_third_dbc
print drive_third_dbc output_third_dbc

* The drive's third harmonic is known from its edges, so an analysis that misses it prints no figure.
let edge = pi*60e-12*freq_hz
let drive_expected_dbc = 20*log10(sin(3*edge)/(3*sin(edge)*3))
print drive_expected_dbc
if abs(drive_third_dbc - drive_expected_dbc) < 0.05
  print third_cut_db
end
.endc
.end
