model back_noise: modulator, summing filter and buffer at rest, trees switched
.include blocks.inc

rrx vdd ib_rx 10k
ramp vdd ib_amp 10k

* gates held where the amplifiers rest, code (15, 0)
vgate_ip ip 0 dc @HIGH@ ac 1
vgate_in in 0 @LOW@
vgate_qp qp 0 @HIGH@
vgate_qn qn 0 @LOW@
.include back_end.inc

.csparam noise_top={2*freq}

.control
set num_threads=1
let set_word = @WORD@
.include ../../benches/tune_sources.inc
noise v(out_p, out_n) vgate_ip dec 20 1e6 $&noise_top
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata back_noise.txt density
.endc
.end
