lanes_dual: wake-up, codes, pull and sleep of the two lanes, one transient
.include environment.inc
.include ../circuits/phase_rotator_dual.spice
.include sequencer_logic_dual.inc

* The tuning search runs on lane a of the macro, switched on through the sequencer's output cells.
.param search_on=1
vsearch_en search_en 0 {vdd*search_on}

* lane a drives the environment's latch, lane b a copy of it
xdut vdd 0 clk_p clk_n t3 t2 t1 t0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 iref
+ en_bias en_filter en_front_a en_back_a en_front_b en_back_b out_p out_n out_b_p out_b_n phase_rotator_dual
xlatch_b data_p data_n out_b_p out_b_n latch_b_p latch_b_n bench_vdd 0 cml_latch
cwire_b_p out_b_p 0 20f
cwire_b_n out_b_n 0 20f

* events
* Both lanes wake together. Lane a then sleeps and wakes while lane b runs, and lane b does the
* same while lane a runs. Lane a then steps through the codes while lane b rests, and lane b
* while lane a rests. The wake-ups come first, because the receiver's gate level still moves the
* phase of both lanes by about 0.2 deg from 150 to 450 ns, which the codes' return would show.
* Each lane sleeps for at least two control cycles, every release of pd falls 0.1 ns after a
* rising edge of ctl_clk, where a lost runt edge gives the latest ready, and the next event comes
* 4.5 ns after that ready. Every code holds `hold` and eight cycles as in the codes testbench.
.param hold=8.5n recover=3n seg={hold+8/freq} edge=100p codes_time={18*seg+2*recover}
.param sleep_a=150n wake_a={5.1n+10n*ceil((sleep_a+20n-5.1n)/10n)}
.param sleep_b={wake_a+144.9n} wake_b={5.1n+10n*ceil((sleep_b+20n-5.1n)/10n)}
.param steps_a={wake_b+144.9n} origin_a={steps_a-seg}
.param steps_b={steps_a+codes_time} origin_b={steps_b-seg}
.csparam lanes_stop={steps_b+codes_time}

* control clock at 100 MHz
vctl ctl_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpd_a pd_a 0 pwl(0 {vdd} 5.1n {vdd} 5.2n 0 {sleep_a} 0 {sleep_a+edge} {vdd} {wake_a} {vdd} {wake_a+edge} 0)
vpd_b pd_b 0 pwl(0 {vdd} 5.1n {vdd} 5.2n 0 {sleep_b} 0 {sleep_b+edge} {vdd} {wake_b} {vdd} {wake_b+edge} 0)

* codes of the codes testbench, each lane resting at (15, 0) outside its own steps
vcode_a9 a9 0 pwl(0 {vdd*0} {origin_a+2*seg} {vdd*0} {origin_a+2*seg+edge} {vdd*1} {origin_a+4*seg+recover} {vdd*1} {origin_a+4*seg+recover+edge} {vdd*0} {origin_a+10*seg+2*recover} {vdd*0} {origin_a+10*seg+2*recover+edge} {vdd*1} {origin_a+15*seg+2*recover} {vdd*1} {origin_a+15*seg+2*recover+edge} {vdd*0})
vcode_a8 a8 0 pwl(0 {vdd*1} {origin_a+3*seg} {vdd*1} {origin_a+3*seg+edge} {vdd*0} {origin_a+7*seg+2*recover} {vdd*0} {origin_a+7*seg+2*recover+edge} {vdd*1} {origin_a+9*seg+2*recover} {vdd*1} {origin_a+9*seg+2*recover+edge} {vdd*0} {origin_a+10*seg+2*recover} {vdd*0} {origin_a+10*seg+2*recover+edge} {vdd*1} {origin_a+15*seg+2*recover} {vdd*1} {origin_a+15*seg+2*recover+edge} {vdd*0} {origin_a+16*seg+2*recover} {vdd*0} {origin_a+16*seg+2*recover+edge} {vdd*1})
vcode_a7 a7 0 pwl(0 {vdd*1} {origin_a+3*seg} {vdd*1} {origin_a+3*seg+edge} {vdd*0} {origin_a+7*seg+2*recover} {vdd*0} {origin_a+7*seg+2*recover+edge} {vdd*1} {origin_a+8*seg+2*recover} {vdd*1} {origin_a+8*seg+2*recover+edge} {vdd*0} {origin_a+11*seg+2*recover} {vdd*0} {origin_a+11*seg+2*recover+edge} {vdd*1} {origin_a+14*seg+2*recover} {vdd*1} {origin_a+14*seg+2*recover+edge} {vdd*0} {origin_a+17*seg+2*recover} {vdd*0} {origin_a+17*seg+2*recover+edge} {vdd*1})
vcode_a6 a6 0 pwl(0 {vdd*1} {origin_a+3*seg} {vdd*1} {origin_a+3*seg+edge} {vdd*0} {origin_a+12*seg+2*recover} {vdd*0} {origin_a+12*seg+2*recover+edge} {vdd*1} {origin_a+13*seg+2*recover} {vdd*1} {origin_a+13*seg+2*recover+edge} {vdd*0} {origin_a+18*seg+2*recover} {vdd*0} {origin_a+18*seg+2*recover+edge} {vdd*1})
vcode_a5 a5 0 pwl(0 {vdd*1} {origin_a+5*seg+2*recover} {vdd*1} {origin_a+5*seg+2*recover+edge} {vdd*0} {origin_a+6*seg+2*recover} {vdd*0} {origin_a+6*seg+2*recover+edge} {vdd*1} {origin_a+8*seg+2*recover} {vdd*1} {origin_a+8*seg+2*recover+edge} {vdd*0} {origin_a+11*seg+2*recover} {vdd*0} {origin_a+11*seg+2*recover+edge} {vdd*1} {origin_a+14*seg+2*recover} {vdd*1} {origin_a+14*seg+2*recover+edge} {vdd*0} {origin_a+17*seg+2*recover} {vdd*0} {origin_a+17*seg+2*recover+edge} {vdd*1})
vcode_a4 a4 0 pwl(0 {vdd*0} {origin_a+2*seg} {vdd*0} {origin_a+2*seg+edge} {vdd*1} {origin_a+4*seg+recover} {vdd*1} {origin_a+4*seg+recover+edge} {vdd*0} {origin_a+13*seg+2*recover} {vdd*0} {origin_a+13*seg+2*recover+edge} {vdd*1} {origin_a+18*seg+2*recover} {vdd*1} {origin_a+18*seg+2*recover+edge} {vdd*0})
vcode_a3 a3 0 pwl(0 {vdd*0} {origin_a+1*seg} {vdd*0} {origin_a+1*seg+edge} {vdd*1} {origin_a+3*seg} {vdd*1} {origin_a+3*seg+edge} {vdd*0} {origin_a+7*seg+2*recover} {vdd*0} {origin_a+7*seg+2*recover+edge} {vdd*1} {origin_a+12*seg+2*recover} {vdd*1} {origin_a+12*seg+2*recover+edge} {vdd*0} {origin_a+13*seg+2*recover} {vdd*0} {origin_a+13*seg+2*recover+edge} {vdd*1} {origin_a+18*seg+2*recover} {vdd*1} {origin_a+18*seg+2*recover+edge} {vdd*0})
vcode_a2 a2 0 pwl(0 {vdd*0} {origin_a+1*seg} {vdd*0} {origin_a+1*seg+edge} {vdd*1} {origin_a+3*seg} {vdd*1} {origin_a+3*seg+edge} {vdd*0} {origin_a+8*seg+2*recover} {vdd*0} {origin_a+8*seg+2*recover+edge} {vdd*1} {origin_a+11*seg+2*recover} {vdd*1} {origin_a+11*seg+2*recover+edge} {vdd*0} {origin_a+14*seg+2*recover} {vdd*0} {origin_a+14*seg+2*recover+edge} {vdd*1} {origin_a+17*seg+2*recover} {vdd*1} {origin_a+17*seg+2*recover+edge} {vdd*0})
vcode_a1 a1 0 pwl(0 {vdd*0} {origin_a+1*seg} {vdd*0} {origin_a+1*seg+edge} {vdd*1} {origin_a+3*seg} {vdd*1} {origin_a+3*seg+edge} {vdd*0} {origin_a+9*seg+2*recover} {vdd*0} {origin_a+9*seg+2*recover+edge} {vdd*1} {origin_a+10*seg+2*recover} {vdd*1} {origin_a+10*seg+2*recover+edge} {vdd*0} {origin_a+15*seg+2*recover} {vdd*0} {origin_a+15*seg+2*recover+edge} {vdd*1} {origin_a+16*seg+2*recover} {vdd*1} {origin_a+16*seg+2*recover+edge} {vdd*0})
vcode_a0 a0 0 pwl(0 {vdd*0} {origin_a+1*seg} {vdd*0} {origin_a+1*seg+edge} {vdd*1} {origin_a+6*seg+2*recover} {vdd*1} {origin_a+6*seg+2*recover+edge} {vdd*0} {origin_a+8*seg+2*recover} {vdd*0} {origin_a+8*seg+2*recover+edge} {vdd*1} {origin_a+11*seg+2*recover} {vdd*1} {origin_a+11*seg+2*recover+edge} {vdd*0} {origin_a+14*seg+2*recover} {vdd*0} {origin_a+14*seg+2*recover+edge} {vdd*1} {origin_a+17*seg+2*recover} {vdd*1} {origin_a+17*seg+2*recover+edge} {vdd*0})
vcode_b9 b9 0 pwl(0 {vdd*0} {origin_b+2*seg} {vdd*0} {origin_b+2*seg+edge} {vdd*1} {origin_b+4*seg+recover} {vdd*1} {origin_b+4*seg+recover+edge} {vdd*0} {origin_b+10*seg+2*recover} {vdd*0} {origin_b+10*seg+2*recover+edge} {vdd*1} {origin_b+15*seg+2*recover} {vdd*1} {origin_b+15*seg+2*recover+edge} {vdd*0})
vcode_b8 b8 0 pwl(0 {vdd*1} {origin_b+3*seg} {vdd*1} {origin_b+3*seg+edge} {vdd*0} {origin_b+7*seg+2*recover} {vdd*0} {origin_b+7*seg+2*recover+edge} {vdd*1} {origin_b+9*seg+2*recover} {vdd*1} {origin_b+9*seg+2*recover+edge} {vdd*0} {origin_b+10*seg+2*recover} {vdd*0} {origin_b+10*seg+2*recover+edge} {vdd*1} {origin_b+15*seg+2*recover} {vdd*1} {origin_b+15*seg+2*recover+edge} {vdd*0} {origin_b+16*seg+2*recover} {vdd*0} {origin_b+16*seg+2*recover+edge} {vdd*1})
vcode_b7 b7 0 pwl(0 {vdd*1} {origin_b+3*seg} {vdd*1} {origin_b+3*seg+edge} {vdd*0} {origin_b+7*seg+2*recover} {vdd*0} {origin_b+7*seg+2*recover+edge} {vdd*1} {origin_b+8*seg+2*recover} {vdd*1} {origin_b+8*seg+2*recover+edge} {vdd*0} {origin_b+11*seg+2*recover} {vdd*0} {origin_b+11*seg+2*recover+edge} {vdd*1} {origin_b+14*seg+2*recover} {vdd*1} {origin_b+14*seg+2*recover+edge} {vdd*0} {origin_b+17*seg+2*recover} {vdd*0} {origin_b+17*seg+2*recover+edge} {vdd*1})
vcode_b6 b6 0 pwl(0 {vdd*1} {origin_b+3*seg} {vdd*1} {origin_b+3*seg+edge} {vdd*0} {origin_b+12*seg+2*recover} {vdd*0} {origin_b+12*seg+2*recover+edge} {vdd*1} {origin_b+13*seg+2*recover} {vdd*1} {origin_b+13*seg+2*recover+edge} {vdd*0} {origin_b+18*seg+2*recover} {vdd*0} {origin_b+18*seg+2*recover+edge} {vdd*1})
vcode_b5 b5 0 pwl(0 {vdd*1} {origin_b+5*seg+2*recover} {vdd*1} {origin_b+5*seg+2*recover+edge} {vdd*0} {origin_b+6*seg+2*recover} {vdd*0} {origin_b+6*seg+2*recover+edge} {vdd*1} {origin_b+8*seg+2*recover} {vdd*1} {origin_b+8*seg+2*recover+edge} {vdd*0} {origin_b+11*seg+2*recover} {vdd*0} {origin_b+11*seg+2*recover+edge} {vdd*1} {origin_b+14*seg+2*recover} {vdd*1} {origin_b+14*seg+2*recover+edge} {vdd*0} {origin_b+17*seg+2*recover} {vdd*0} {origin_b+17*seg+2*recover+edge} {vdd*1})
vcode_b4 b4 0 pwl(0 {vdd*0} {origin_b+2*seg} {vdd*0} {origin_b+2*seg+edge} {vdd*1} {origin_b+4*seg+recover} {vdd*1} {origin_b+4*seg+recover+edge} {vdd*0} {origin_b+13*seg+2*recover} {vdd*0} {origin_b+13*seg+2*recover+edge} {vdd*1} {origin_b+18*seg+2*recover} {vdd*1} {origin_b+18*seg+2*recover+edge} {vdd*0})
vcode_b3 b3 0 pwl(0 {vdd*0} {origin_b+1*seg} {vdd*0} {origin_b+1*seg+edge} {vdd*1} {origin_b+3*seg} {vdd*1} {origin_b+3*seg+edge} {vdd*0} {origin_b+7*seg+2*recover} {vdd*0} {origin_b+7*seg+2*recover+edge} {vdd*1} {origin_b+12*seg+2*recover} {vdd*1} {origin_b+12*seg+2*recover+edge} {vdd*0} {origin_b+13*seg+2*recover} {vdd*0} {origin_b+13*seg+2*recover+edge} {vdd*1} {origin_b+18*seg+2*recover} {vdd*1} {origin_b+18*seg+2*recover+edge} {vdd*0})
vcode_b2 b2 0 pwl(0 {vdd*0} {origin_b+1*seg} {vdd*0} {origin_b+1*seg+edge} {vdd*1} {origin_b+3*seg} {vdd*1} {origin_b+3*seg+edge} {vdd*0} {origin_b+8*seg+2*recover} {vdd*0} {origin_b+8*seg+2*recover+edge} {vdd*1} {origin_b+11*seg+2*recover} {vdd*1} {origin_b+11*seg+2*recover+edge} {vdd*0} {origin_b+14*seg+2*recover} {vdd*0} {origin_b+14*seg+2*recover+edge} {vdd*1} {origin_b+17*seg+2*recover} {vdd*1} {origin_b+17*seg+2*recover+edge} {vdd*0})
vcode_b1 b1 0 pwl(0 {vdd*0} {origin_b+1*seg} {vdd*0} {origin_b+1*seg+edge} {vdd*1} {origin_b+3*seg} {vdd*1} {origin_b+3*seg+edge} {vdd*0} {origin_b+9*seg+2*recover} {vdd*0} {origin_b+9*seg+2*recover+edge} {vdd*1} {origin_b+10*seg+2*recover} {vdd*1} {origin_b+10*seg+2*recover+edge} {vdd*0} {origin_b+15*seg+2*recover} {vdd*0} {origin_b+15*seg+2*recover+edge} {vdd*1} {origin_b+16*seg+2*recover} {vdd*1} {origin_b+16*seg+2*recover+edge} {vdd*0})
vcode_b0 b0 0 pwl(0 {vdd*0} {origin_b+1*seg} {vdd*0} {origin_b+1*seg+edge} {vdd*1} {origin_b+6*seg+2*recover} {vdd*1} {origin_b+6*seg+2*recover+edge} {vdd*0} {origin_b+8*seg+2*recover} {vdd*0} {origin_b+8*seg+2*recover+edge} {vdd*1} {origin_b+11*seg+2*recover} {vdd*1} {origin_b+11*seg+2*recover+edge} {vdd*0} {origin_b+14*seg+2*recover} {vdd*0} {origin_b+14*seg+2*recover+edge} {vdd*1} {origin_b+17*seg+2*recover} {vdd*1} {origin_b+17*seg+2*recover+edge} {vdd*0})

.control
set num_threads=1
set tune_i_p = xdut.xlane_a.ip
set tune_i_n = xdut.xlane_a.in
set tune_q_p = xdut.xlane_a.qp
set tune_q_n = xdut.xlane_a.qn
shell bash $ROOT/benches/sequencer_logic.sh bridge dual
.include tune_search.inc
alterparam search_on = 0
shell bash $ROOT/benches/sequencer_logic.sh model dual
reset

save out_p out_n out_b_p out_b_n pd_a pd_b ready_a ready_b a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
tran 20p $&lanes_stop
let vout_a = v(out_p) - v(out_n)
let vout_b = v(out_b_p) - v(out_b_n)
set wr_singlescale
set wr_vecnames
wrdata lanes.txt vout_a vout_b pd_a pd_b ready_a ready_b a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
.endc
.end
