model macro_tran: axis waveforms at the modulator output, each axis at full scale of either sign
.include ../../benches/environment.inc
.include ../../circuits/front_end.spice
.include ../../circuits/phase_rotator.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* codes (15, 0), (0, 15), (-15, 0), (0, -15) and (0, 0); the first segment also lets the
* receiver's coupling settle, and the modulator output has no coupling to wait for after that
.param first={16n+4/freq} seg={6n+4/freq} edge=100p
.param second={first+seg} third={first+2*seg} fourth={first+3*seg}
.csparam macro_stop={first+4*seg}
.csparam macro_first={first}
.csparam macro_segment={seg}
vcode9 c9 0 pwl(0 0 {second} 0 {second+edge} {vdd} {third} {vdd} {third+edge} 0)
vcode8 c8 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {second} 0 {second+edge} {vdd} {third} {vdd} {third+edge} 0)
vcode7 c7 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {second} 0 {second+edge} {vdd} {third} {vdd} {third+edge} 0)
vcode6 c6 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {second} 0 {second+edge} {vdd} {third} {vdd} {third+edge} 0)
vcode5 c5 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {second} 0 {second+edge} {vdd} {third} {vdd} {third+edge} 0)
vcode4 c4 0 pwl(0 0 {third} 0 {third+edge} {vdd} {fourth} {vdd} {fourth+edge} 0)
vcode3 c3 0 pwl(0 0 {first} 0 {first+edge} {vdd} {second} {vdd} {second+edge} 0 {third} 0 {third+edge} {vdd} {fourth} {vdd} {fourth+edge} 0)
vcode2 c2 0 pwl(0 0 {first} 0 {first+edge} {vdd} {second} {vdd} {second+edge} 0 {third} 0 {third+edge} {vdd} {fourth} {vdd} {fourth+edge} 0)
vcode1 c1 0 pwl(0 0 {first} 0 {first+edge} {vdd} {second} {vdd} {second+edge} 0 {third} 0 {third+edge} {vdd} {fourth} {vdd} {fourth+edge} 0)
vcode0 c0 0 pwl(0 0 {first} 0 {first+edge} {vdd} {second} {vdd} {second+edge} 0 {third} 0 {third+edge} {vdd} {fourth} {vdd} {fourth+edge} 0)

.control
set num_threads=1
let set_word = @WORD@
.include ../../benches/tune_sources.inc
echo "segments $&macro_first $&macro_segment"

save xdut.ip xdut.in xdut.qp xdut.qn xdut.xfe.i_p xdut.xfe.i_n xdut.xfe.q_p xdut.xfe.q_n
+ xdut.mod_p xdut.mod_n xdut.filter_p xdut.filter_n out_p out_n c8 c3
tran 20p $&macro_stop
let amp_i = v(xdut.ip) - v(xdut.in)
let amp_q = v(xdut.qp) - v(xdut.qn)
let poly_i = v(xdut.xfe.i_p) - v(xdut.xfe.i_n)
let poly_q = v(xdut.xfe.q_p) - v(xdut.xfe.q_n)
let modulator = v(xdut.mod_p) - v(xdut.mod_n)
let filter = v(xdut.filter_p) - v(xdut.filter_n)
let vout = v(out_p) - v(out_n)
let amp_ip = v(xdut.ip)
let amp_in = v(xdut.in)
set wr_singlescale
set wr_vecnames
wrdata macro.txt amp_i amp_q poly_i poly_q modulator filter vout amp_ip amp_in c8 c3
.endc
.end
