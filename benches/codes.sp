codes: phase of eighteen codes against the angle of their weights
.include environment.inc
.include ../circuits/front_end.spice
.include ../circuits/phase_rotator.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* twelve codes near radius 15 at 30 degree steps, then (1,0) (0,1) (15,15) (-15,-15) (1,1) (-1,-1)
* each code holds long enough for the filter's coupling to settle after a sign change,
* then four whole cycles are measured
.param settle=20n seg={14n+4/freq} edge=100p
.csparam codes_stop={settle+18*seg}
vcode9 c9 0 pwl(0 {vdd*0} {settle+4*seg} {vdd*0} {settle+4*seg+edge} {vdd*1} {settle+9*seg} {vdd*1} {settle+9*seg+edge} {vdd*0} {settle+15*seg} {vdd*0} {settle+15*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0} {settle+17*seg} {vdd*0} {settle+17*seg+edge} {vdd*1})
vcode8 c8 0 pwl(0 {vdd*1} {settle+3*seg} {vdd*1} {settle+3*seg+edge} {vdd*0} {settle+4*seg} {vdd*0} {settle+4*seg+edge} {vdd*1} {settle+9*seg} {vdd*1} {settle+9*seg+edge} {vdd*0} {settle+10*seg} {vdd*0} {settle+10*seg+edge} {vdd*1} {settle+12*seg} {vdd*1} {settle+12*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0})
vcode7 c7 0 pwl(0 {vdd*1} {settle+2*seg} {vdd*1} {settle+2*seg+edge} {vdd*0} {settle+5*seg} {vdd*0} {settle+5*seg+edge} {vdd*1} {settle+8*seg} {vdd*1} {settle+8*seg+edge} {vdd*0} {settle+11*seg} {vdd*0} {settle+11*seg+edge} {vdd*1} {settle+12*seg} {vdd*1} {settle+12*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0})
vcode6 c6 0 pwl(0 {vdd*1} {settle+1*seg} {vdd*1} {settle+1*seg+edge} {vdd*0} {settle+6*seg} {vdd*0} {settle+6*seg+edge} {vdd*1} {settle+7*seg} {vdd*1} {settle+7*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0})
vcode5 c5 0 pwl(0 {vdd*1} {settle+2*seg} {vdd*1} {settle+2*seg+edge} {vdd*0} {settle+5*seg} {vdd*0} {settle+5*seg+edge} {vdd*1} {settle+8*seg} {vdd*1} {settle+8*seg+edge} {vdd*0} {settle+11*seg} {vdd*0} {settle+11*seg+edge} {vdd*1} {settle+13*seg} {vdd*1} {settle+13*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1})
vcode4 c4 0 pwl(0 {vdd*0} {settle+7*seg} {vdd*0} {settle+7*seg+edge} {vdd*1} {settle+12*seg} {vdd*1} {settle+12*seg+edge} {vdd*0} {settle+15*seg} {vdd*0} {settle+15*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0} {settle+17*seg} {vdd*0} {settle+17*seg+edge} {vdd*1})
vcode3 c3 0 pwl(0 {vdd*0} {settle+1*seg} {vdd*0} {settle+1*seg+edge} {vdd*1} {settle+6*seg} {vdd*1} {settle+6*seg+edge} {vdd*0} {settle+7*seg} {vdd*0} {settle+7*seg+edge} {vdd*1} {settle+12*seg} {vdd*1} {settle+12*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0})
vcode2 c2 0 pwl(0 {vdd*0} {settle+2*seg} {vdd*0} {settle+2*seg+edge} {vdd*1} {settle+5*seg} {vdd*1} {settle+5*seg+edge} {vdd*0} {settle+8*seg} {vdd*0} {settle+8*seg+edge} {vdd*1} {settle+11*seg} {vdd*1} {settle+11*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0})
vcode1 c1 0 pwl(0 {vdd*0} {settle+3*seg} {vdd*0} {settle+3*seg+edge} {vdd*1} {settle+4*seg} {vdd*1} {settle+4*seg+edge} {vdd*0} {settle+9*seg} {vdd*0} {settle+9*seg+edge} {vdd*1} {settle+10*seg} {vdd*1} {settle+10*seg+edge} {vdd*0} {settle+14*seg} {vdd*0} {settle+14*seg+edge} {vdd*1} {settle+16*seg} {vdd*1} {settle+16*seg+edge} {vdd*0})
vcode0 c0 0 pwl(0 {vdd*0} {settle+2*seg} {vdd*0} {settle+2*seg+edge} {vdd*1} {settle+5*seg} {vdd*1} {settle+5*seg+edge} {vdd*0} {settle+8*seg} {vdd*0} {settle+8*seg+edge} {vdd*1} {settle+11*seg} {vdd*1} {settle+11*seg+edge} {vdd*0} {settle+13*seg} {vdd*0} {settle+13*seg+edge} {vdd*1})

.control
set num_threads=1
set tune_i_p = xdut.ip
set tune_i_n = xdut.in
set tune_q_p = xdut.qp
set tune_q_n = xdut.qn
.include tune_search.inc

save out_p out_n xdut.mod_p xdut.mod_n xdut.filter_p xdut.filter_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 20p $&codes_stop
let vout = v(out_p) - v(out_n)
let vmod = v(xdut.mod_p) - v(xdut.mod_n)
let vfilter = v(xdut.filter_p) - v(xdut.filter_n)
set wr_singlescale
set wr_vecnames
wrdata codes.txt vout vmod vfilter c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
