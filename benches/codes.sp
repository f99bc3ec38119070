codes: phase of eighteen codes against the angle of their weights
.include environment.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice

* Every operating point of this deck fails the direct Newton iteration and ends in gmin stepping,
* so it starts there.
.options noopiter

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* (15,0), the four small codes, twelve codes near radius 15 at 30 degree steps and (15,0) again
* to show that the reference has not moved, then (15,15) and (-15,-15). A mismatch run stops
* before the return, since its rows read only the ring and small codes.
* The reference is held through the start-up, since at ss and 1.4 GHz the front end's edges still
* move 0.05 deg at 60 ns and 0.007 deg at 75 ns. Each segment then holds `hold` for the code step
* and eight whole cycles, the last four measured and the four before them showing the drift.
* The summing filter's coupling keeps the last code's ripple, about ten times the amplitude of
* (-1,-1) after (15,0), and the flip to (1,1) starts from half a turn away, so those two segments
* get `recover` more. The return follows (13,-8), the mildest step, because a step from a small
* code to a large one leaves a slower tail.
* A nominal run closes with (0,0) for 6 ns and four cycles. The model bench reads its residue at
* the modulator, and the axis codes and the amplifier and polyphase outputs, from this waveform.
.param start=60n hold=8.5n recover=3n seg={hold+8/freq} edge=100p residue={6n+4/freq}
.csparam codes_stop={start+19*seg+2*recover+residue}
.csparam ring_stop={start+16*seg+2*recover}
vcode9 c9 0 pwl(0 {vdd*0} {start+1*seg} {vdd*0} {start+1*seg+edge} {vdd*1} {start+2*seg+recover} {vdd*1} {start+2*seg+recover+edge} {vdd*0} {start+8*seg+2*recover} {vdd*0} {start+8*seg+2*recover+edge} {vdd*1} {start+13*seg+2*recover} {vdd*1} {start+13*seg+2*recover+edge} {vdd*0} {start+18*seg+2*recover} {vdd*0} {start+18*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode8 c8 0 pwl(0 {vdd*1} {start+1*seg} {vdd*1} {start+1*seg+edge} {vdd*0} {start+5*seg+2*recover} {vdd*0} {start+5*seg+2*recover+edge} {vdd*1} {start+7*seg+2*recover} {vdd*1} {start+7*seg+2*recover+edge} {vdd*0} {start+8*seg+2*recover} {vdd*0} {start+8*seg+2*recover+edge} {vdd*1} {start+13*seg+2*recover} {vdd*1} {start+13*seg+2*recover+edge} {vdd*0} {start+14*seg+2*recover} {vdd*0} {start+14*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode7 c7 0 pwl(0 {vdd*1} {start+1*seg} {vdd*1} {start+1*seg+edge} {vdd*0} {start+5*seg+2*recover} {vdd*0} {start+5*seg+2*recover+edge} {vdd*1} {start+6*seg+2*recover} {vdd*1} {start+6*seg+2*recover+edge} {vdd*0} {start+9*seg+2*recover} {vdd*0} {start+9*seg+2*recover+edge} {vdd*1} {start+12*seg+2*recover} {vdd*1} {start+12*seg+2*recover+edge} {vdd*0} {start+15*seg+2*recover} {vdd*0} {start+15*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode6 c6 0 pwl(0 {vdd*1} {start+1*seg} {vdd*1} {start+1*seg+edge} {vdd*0} {start+10*seg+2*recover} {vdd*0} {start+10*seg+2*recover+edge} {vdd*1} {start+11*seg+2*recover} {vdd*1} {start+11*seg+2*recover+edge} {vdd*0} {start+16*seg+2*recover} {vdd*0} {start+16*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode5 c5 0 pwl(0 {vdd*1} {start+3*seg+2*recover} {vdd*1} {start+3*seg+2*recover+edge} {vdd*0} {start+4*seg+2*recover} {vdd*0} {start+4*seg+2*recover+edge} {vdd*1} {start+6*seg+2*recover} {vdd*1} {start+6*seg+2*recover+edge} {vdd*0} {start+9*seg+2*recover} {vdd*0} {start+9*seg+2*recover+edge} {vdd*1} {start+12*seg+2*recover} {vdd*1} {start+12*seg+2*recover+edge} {vdd*0} {start+15*seg+2*recover} {vdd*0} {start+15*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode4 c4 0 pwl(0 {vdd*0} {start+1*seg} {vdd*0} {start+1*seg+edge} {vdd*1} {start+2*seg+recover} {vdd*1} {start+2*seg+recover+edge} {vdd*0} {start+11*seg+2*recover} {vdd*0} {start+11*seg+2*recover+edge} {vdd*1} {start+16*seg+2*recover} {vdd*1} {start+16*seg+2*recover+edge} {vdd*0} {start+18*seg+2*recover} {vdd*0} {start+18*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode3 c3 0 pwl(0 {vdd*0} {start+5*seg+2*recover} {vdd*0} {start+5*seg+2*recover+edge} {vdd*1} {start+10*seg+2*recover} {vdd*1} {start+10*seg+2*recover+edge} {vdd*0} {start+11*seg+2*recover} {vdd*0} {start+11*seg+2*recover+edge} {vdd*1} {start+16*seg+2*recover} {vdd*1} {start+16*seg+2*recover+edge} {vdd*0} {start+17*seg+2*recover} {vdd*0} {start+17*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode2 c2 0 pwl(0 {vdd*0} {start+6*seg+2*recover} {vdd*0} {start+6*seg+2*recover+edge} {vdd*1} {start+9*seg+2*recover} {vdd*1} {start+9*seg+2*recover+edge} {vdd*0} {start+12*seg+2*recover} {vdd*0} {start+12*seg+2*recover+edge} {vdd*1} {start+15*seg+2*recover} {vdd*1} {start+15*seg+2*recover+edge} {vdd*0} {start+17*seg+2*recover} {vdd*0} {start+17*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode1 c1 0 pwl(0 {vdd*0} {start+7*seg+2*recover} {vdd*0} {start+7*seg+2*recover+edge} {vdd*1} {start+8*seg+2*recover} {vdd*1} {start+8*seg+2*recover+edge} {vdd*0} {start+13*seg+2*recover} {vdd*0} {start+13*seg+2*recover+edge} {vdd*1} {start+14*seg+2*recover} {vdd*1} {start+14*seg+2*recover+edge} {vdd*0} {start+17*seg+2*recover} {vdd*0} {start+17*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})
vcode0 c0 0 pwl(0 {vdd*0} {start+1*seg} {vdd*0} {start+1*seg+edge} {vdd*1} {start+4*seg+2*recover} {vdd*1} {start+4*seg+2*recover+edge} {vdd*0} {start+6*seg+2*recover} {vdd*0} {start+6*seg+2*recover+edge} {vdd*1} {start+9*seg+2*recover} {vdd*1} {start+9*seg+2*recover+edge} {vdd*0} {start+12*seg+2*recover} {vdd*0} {start+12*seg+2*recover+edge} {vdd*1} {start+15*seg+2*recover} {vdd*1} {start+15*seg+2*recover+edge} {vdd*0} {start+17*seg+2*recover} {vdd*0} {start+17*seg+2*recover+edge} {vdd*1} {start+19*seg+2*recover} {vdd*1} {start+19*seg+2*recover+edge} {vdd*0})

.control
set num_threads=1
set tune_i_p = xdut.ip
set tune_i_n = xdut.in
set tune_q_p = xdut.qp
set tune_q_n = xdut.qn
.include tune_search.inc

save out_p out_n xdut.mod_p xdut.mod_n xdut.filter_p xdut.filter_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ xdut.ip xdut.in xdut.qp xdut.qn xdut.xfe.i_p xdut.xfe.i_n xdut.xfe.q_p xdut.xfe.q_n
if mismatch_run > 0.5
  tran 20p $&ring_stop
else
  tran 20p $&codes_stop
end
let vout = v(out_p) - v(out_n)
let vmod = v(xdut.mod_p) - v(xdut.mod_n)
let vfilter = v(xdut.filter_p) - v(xdut.filter_n)
let amp_i = v(xdut.ip) - v(xdut.in)
let amp_q = v(xdut.qp) - v(xdut.qn)
let amp_ip = v(xdut.ip)
let poly_i = v(xdut.xfe.i_p) - v(xdut.xfe.i_n)
let poly_q = v(xdut.xfe.q_p) - v(xdut.xfe.q_n)
* the post script reads the kind of run from the waveform
let mismatch = 0*vout + mismatch_run
set wr_singlescale
set wr_vecnames
wrdata codes.txt vout vmod vfilter amp_i amp_q amp_ip poly_i poly_q mismatch c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
