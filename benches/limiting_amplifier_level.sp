limiting_amplifier: output level with a small input, 1 GHz
.include ../circuits/amplifier_bias.spice

vdd vdd 0 {vdd}

* 50 mVppd from 300 ohm per side, about the polyphase filter's output at 1 GHz
.param input_amp=0.0125
vsource_p source_p 0 dc 0.3 sin(0.3 {input_amp} {freq})
vsource_n source_n 0 dc 0.3 sin(0.3 {-input_amp} {freq})
rsource_p source_p inp 300
rsource_n source_n inn 300

ibias ib_amp 0 200u
xbias ib_amp nbias vdd 0 amplifier_bias
xdut inp inn outp outn nbias vdd 0 limiting_amplifier

* the modulator's input on each output: the polarity selector that conducts and the one that
* does not, each into the pair gates of 15 tree units, and the 20 kohm dummy-level resistor
xload_p outp 0 vdd load_vcm modulator_input
xload_n outn 0 vdd load_vcm modulator_input
xcm load_vcm 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.subckt modulator_input in vss vdd vcm
xsel_on in vss tree_on vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsel_off in vdd tree_off vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtree_on vss tree_on vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtree_off vss tree_off vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdummy_level in vcm vss sky130_fd_pr__res_high_po w=0.35 l=21
.ends modulator_input

.control
set num_threads=1
save outp outn
tran 10p 20n
let output = v(outp) - v(outn)
meas tran high max output from=16n to=20n
meas tran low min output from=16n to=20n
let output_mvppd = 1000*(high - low)
print output_mvppd
.endc
.end
