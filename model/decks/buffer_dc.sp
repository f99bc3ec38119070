model buffer_dc: output buffer transfer against input level
.include blocks.inc
.include ../../benches/cml_latch.spice

rrx vdd ib_rx 10k
ramp vdd ib_amp 10k
rmod ib_mod 0 10k

vlevel level 0 @LEVEL@
vinput input 0 0
einp filter_p level input 0 0.5
einn filter_n level input 0 -0.5
xbuf filter_p filter_n out_p out_n ib_buf vdd 0 output_buffer

vdatap data_p 0 {vdd-0.2}
vdatan data_n 0 {vdd-0.4}
xlatch data_p data_n out_p out_n latch_p latch_n vdd 0 cml_latch

.control
set num_threads=1
dc vinput -0.8 0.8 0.01
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata buffer.txt vout
.endc
.end
