model back_noise: modulator, summing filter and buffer at rest, trees switched
.include blocks.inc
.include ../../benches/cml_latch.spice

rrx vdd ib_rx 10k
ramp vdd ib_amp 10k

* gates held where the amplifiers rest, code (15, 0)
vgate_ip ip 0 dc @HIGH@ ac 1
vgate_in in 0 @LOW@
vgate_qp qp 0 @HIGH@
vgate_qn qn 0 @LOW@
xmod ip in qp qn 0 vdd vdd vdd vdd 0 0 0 0 0 mod_p mod_n ib_mod vdd 0 vector_modulator
cw_mod_p mod_p 0 6f
cw_mod_n mod_n 0 6f

vtune0 t0 0 dc 0
vtune1 t1 0 dc 0
vtune2 t2 0 dc 0
vtune3 t3 0 dc 0
xfilter mod_p mod_n filter_p filter_n t3 t2 t1 t0 ib_buf vdd 0 summing_filter
cw_filter_p filter_p 0 6f
cw_filter_n filter_n 0 6f
xbuf filter_p filter_n out_p out_n ib_buf vdd 0 output_buffer

vdatap data_p 0 {vdd-0.2}
vdatan data_n 0 {vdd-0.4}
xlatch data_p data_n out_p out_n latch_p latch_n vdd 0 cml_latch
cwirep out_p 0 20f
cwiren out_n 0 20f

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
