rotate: wake-up by the sequencer, then eight codes
.include environment.inc
.include search_copy.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice
.include ../build/rtl/wake_sequencer.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
xsequencer pd ctl_clk en_bias en_front en_back ready vdd 0 wake_sequencer

* control clock at 100 MHz; pd falls 0.2 ns after a rising edge, so the first flop waits a whole cycle
vctl ctl_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vpd pd 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0)

* code (15, 0) through the wake-up, then seven more at 45 degree steps
.param first=190n seg=8n edge=100p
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
set tune_i_p = search_ip
set tune_i_n = search_in
set tune_q_p = search_qp
set tune_q_n = search_qn
.include tune_search.inc
alterparam search_on = 0
reset

save out_p out_n pd ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 20p 254n
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata rotate.txt vout pd ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
