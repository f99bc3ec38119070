.include ../../benches/cml_latch.spice

* modulator at code (15, 0), summing filter and buffer
* the tuning sources start at word 0 for the deck to set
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

* the lane latch as in the benches
vdatap data_p 0 {vdd-0.2}
vdatan data_n 0 {vdd-0.4}
xlatch data_p data_n out_p out_n latch_p latch_n vdd 0 cml_latch
cwirep out_p 0 20f
cwiren out_n 0 20f
