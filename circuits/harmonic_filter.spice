.subckt harmonic_filter inp inn outp outn t3 t2 t1 t0 bias vdd vss

* first pole, bank at unit impedance
xb_first_p inp pole1_p t3 t2 t1 t0 vss tuning_bank scale=1
xb_first_n inn pole1_n t3 t2 t1 t0 vss tuning_bank scale=1
* 0.5 pF shunt
xc_first_p pole1_p vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc_first_n pole1_n vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* second pole at 2x the impedance so it barely loads the first
xb_second_p pole1_p pole2_p t3 t2 t1 t0 vss tuning_bank scale=2
xb_second_n pole1_n pole2_n t3 t2 t1 t0 vss tuning_bank scale=2
* 0.34 pF with the buffer gate puts the second pole near the clock
xc_second_p pole2_p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc_second_n pole2_n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* buffer tail 2 mA, 10:1 from the shared diode, short for little gate area,
* standard-Vt like the diode so it stays off with its gate at vdd in power-down
xm_buffer_tail buffer_tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* buffer pair, 4 uA/um, linear at the filtered level
xm_buffer_p outn pole2_p buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xm_buffer_n outp pole2_n buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* 300 ohm loads drive the polyphase filter, 0.3 V common mode
xr_buffer_load_p outp vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xr_buffer_load_n outn vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1

.ends harmonic_filter
