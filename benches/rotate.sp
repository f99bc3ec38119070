rotate: wake-up by the sequencer, then eight codes
.include environment.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice
.include sequencer_logic.inc

* The tuning search runs on the macro itself, switched on through the sequencer's output cells.
* With no flops in the deck the ac sweep has a defined operating point, so no search copy is needed.
.param search_on=1
vsearch_en search_en 0 {vdd*search_on}

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator

* control clock at 100 MHz; pd falls 0.1 ns after a rising edge, where a lost runt edge gives the latest ready
vctl ctl_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpd pd 0 pwl(0 {vdd} 5.1n {vdd} 5.2n 0)

* code (15, 0) through the wake-up, then seven more at 45 degree steps
* The first step comes 4.5 ns after the latest ready, at 150 ns. Each code holds 8.5 ns for its
* step and eight cycles, the last four measured and the four before them showing the drift.
.param seg={8.5n+8/freq} first={150n-seg} edge=100p
.csparam rotate_stop={first+8*seg}
vcode9 c9 0 pwl(0 {vdd*0} {first+3*seg} {vdd*0} {first+3*seg+edge} {vdd*1} {first+6*seg} {vdd*1} {first+6*seg+edge} {vdd*0})
vcode8 c8 0 pwl(0 {vdd*1} {first+2*seg} {vdd*1} {first+2*seg+edge} {vdd*0} {first+3*seg} {vdd*0} {first+3*seg+edge} {vdd*1} {first+6*seg} {vdd*1} {first+6*seg+edge} {vdd*0} {first+7*seg} {vdd*0} {first+7*seg+edge} {vdd*1})
vcode7 c7 0 pwl(0 {vdd*1} {first+1*seg} {vdd*1} {first+1*seg+edge} {vdd*0} {first+4*seg} {vdd*0} {first+4*seg+edge} {vdd*1} {first+5*seg} {vdd*1} {first+5*seg+edge} {vdd*0})
vcode6 c6 0 pwl(0 {vdd*1} {first+2*seg} {vdd*1} {first+2*seg+edge} {vdd*0} {first+3*seg} {vdd*0} {first+3*seg+edge} {vdd*1} {first+6*seg} {vdd*1} {first+6*seg+edge} {vdd*0} {first+7*seg} {vdd*0} {first+7*seg+edge} {vdd*1})
vcode5 c5 0 pwl(0 {vdd*1} {first+2*seg} {vdd*1} {first+2*seg+edge} {vdd*0} {first+3*seg} {vdd*0} {first+3*seg+edge} {vdd*1} {first+6*seg} {vdd*1} {first+6*seg+edge} {vdd*0} {first+7*seg} {vdd*0} {first+7*seg+edge} {vdd*1})
vcode4 c4 0 pwl(0 {vdd*0} {first+5*seg} {vdd*0} {first+5*seg+edge} {vdd*1})
vcode3 c3 0 pwl(0 {vdd*0} {first+1*seg} {vdd*0} {first+1*seg+edge} {vdd*1} {first+4*seg} {vdd*1} {first+4*seg+edge} {vdd*0} {first+5*seg} {vdd*0} {first+5*seg+edge} {vdd*1})
vcode2 c2 0 pwl(0 {vdd*0} {first+2*seg} {vdd*0} {first+2*seg+edge} {vdd*1} {first+3*seg} {vdd*1} {first+3*seg+edge} {vdd*0} {first+6*seg} {vdd*0} {first+6*seg+edge} {vdd*1} {first+7*seg} {vdd*1} {first+7*seg+edge} {vdd*0})
vcode1 c1 0 pwl(0 {vdd*0} {first+1*seg} {vdd*0} {first+1*seg+edge} {vdd*1} {first+4*seg} {vdd*1} {first+4*seg+edge} {vdd*0} {first+5*seg} {vdd*0} {first+5*seg+edge} {vdd*1})
vcode0 c0 0 pwl(0 {vdd*0} {first+1*seg} {vdd*0} {first+1*seg+edge} {vdd*1} {first+4*seg} {vdd*1} {first+4*seg+edge} {vdd*0} {first+5*seg} {vdd*0} {first+5*seg+edge} {vdd*1})

.control
set num_threads=1
set tune_i_p = xdut.ip
set tune_i_n = xdut.in
set tune_q_p = xdut.qp
set tune_q_n = xdut.qn
shell bash $ROOT/benches/sequencer_logic.sh bridge
.include tune_search.inc
alterparam search_on = 0
shell bash $ROOT/benches/sequencer_logic.sh model
reset

save out_p out_n pd ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 20p $&rotate_stop
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata rotate.txt vout pd ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
