model noise: front end at its crossing, and a check that the poly resistors make noise
.include ../../benches/environment.inc
.include ../../circuits/front_end.spice
.include ../../circuits/phase_rotator.spice

xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator
ven_bias en_bias 0 {vdd}
ven_front en_front 0 {vdd}
ven_back en_back 0 {vdd}

* code (15, 0)
vcode9 c9 0 0
vcode8 c8 0 {vdd}
vcode7 c7 0 {vdd}
vcode6 c6 0 {vdd}
vcode5 c5 0 {vdd}
vcode4 c4 0 0
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0

* a lone poly resistor into a noiseless one, to show that the kit's resistors make noise
vprobe probe_in 0 dc 0 ac 1
xprobe probe_in probe_out 0 sky130_fd_pr__res_high_po w=0.35 l=21
rprobe probe_out 0 20k noisy=0

.csparam noise_top={2*freq}

.control
set num_threads=1
let set_word = @WORD@
.include ../../benches/tune_sources.inc

* poly resistor check
alter @vprobe[dc] = 1
op
let probe_ohm = 1/abs(i(vprobe)) - 20k
echo "probe $&probe_ohm"
destroy all
alter @vprobe[dc] = 0
noise v(probe_out) vprobe lin 2 1e6 2e6
setplot noise1
let probe_density = onoise_spectrum[0]
echo "probe_noise $&probe_density"
destroy all

* front end at its crossing, the clock input balanced, at the amplifier inputs where the
* signal is still a small sine
noise v(xdut.xfe.i_p, xdut.xfe.i_n) vclockp dec 20 1e6 $&noise_top
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata front_noise.txt density
.endc
.end
