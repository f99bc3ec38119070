.subckt summing_filter inp inn outp outn t3 t2 t1 t0 ib vdd vss

* word inverters
* minimum size, the word is static, hvt for leakage in power-down
xm_word_p3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_word_p2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_word_p1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_word_p0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_word_n0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first pole
* 3.84 kohm at word 0, 18 times the modulator load, so the pole follows the word
xbank1_p inp first_p tb3 tb2 tb1 tb0 vdd vss pfet_tuning_bank scale=6 lf=2.891 l0=18.167 l1=8.53 l2=3.764 l3=1.395
xbank1_n inn first_n tb3 tb2 tb1 tb0 vdd vss pfet_tuning_bank scale=6 lf=2.891 l0=18.167 l1=8.53 l2=3.764 l3=1.395
* 8 fF, with the second bank's switches and the wiring
xc1_p first_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_n first_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* second pole
* 10.2 kohm at word 0 into the pair's gate and the bank's own capacitance
xbank2_p first_p second_p tb3 tb2 tb1 tb0 vdd vss pfet_tuning_bank scale=16 lf=9.323 l0=49.881 l1=24.286 l2=11.651 l3=5.333
xbank2_n first_n second_n tb3 tb2 tb1 tb0 vdd vss pfet_tuning_bank scale=16 lf=9.323 l0=49.881 l1=24.286 l2=11.651 l3=5.333

* first gain stage
* The gates take the modulator's common mode through the banks. The modulator's
* offsets pass this stage and stop at the coupling below.
* 500 uA, 5:1 from the buffer diode, 0.2 V Vdsat at ss, 100 C
xm_tail1 source1 ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* small, its gate is part of the second pole
xm_gain1_p gain1_n second_p source1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_gain1_n gain1_p second_n source1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 kohm
xr_load1_p vdd gain1_p vss sky130_fd_pr__res_high_po w=1.41 l=8.1
xr_load1_n vdd gain1_n vss sky130_fd_pr__res_high_po w=1.41 l=8.1

* coupling
* The cap keeps the last code's ripple, so every code step leaves an offset that decays with
* this time constant, about 1.4 ns at ss and 100 C. With 6 kohm bias resistors it was 2.4 ns,
* and code (1, 0) still moved 1.9 deg at the end of an 18 ns segment. The 2 kohm load the
* first stage more and cost about a tenth of the swing.
xc_couple_p gain1_p couple_p sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xc_couple_n gain1_n couple_n sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
* 2 kohm to a level halfway between vdd and the first stage's common mode, which
* leaves the second stage's tail about 0.4 V at ss
xr_bias_p level couple_p vss sky130_fd_pr__res_high_po w=0.35 l=1.95
xr_bias_n level couple_n vss sky130_fd_pr__res_high_po w=0.35 l=1.95
xr_level_p gain1_p level vss sky130_fd_pr__res_high_po w=0.35 l=21
xr_level_n gain1_n level vss sky130_fd_pr__res_high_po w=0.35 l=21
xr_raise vdd level vss sky130_fd_pr__res_high_po w=0.35 l=10.2

* third pole
* 12.8 kohm at word 0, six times the first stage's load, into the second pair's gate
xbank3_p couple_p third_p tb3 tb2 tb1 tb0 vdd vss pfet_tuning_bank scale=20 lf=11.896 l0=62.561 l1=30.553 l2=14.796 l3=6.908
xbank3_n couple_n third_n tb3 tb2 tb1 tb0 vdd vss pfet_tuning_bank scale=20 lf=11.896 l0=62.561 l1=30.553 l2=14.796 l3=6.908

* second gain stage
* 500 uA, 5:1 from the buffer diode, 0.2 V Vdsat at ss, 100 C
xm_tail2 source2 ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* small, its gate is part of the third pole
xm_gain2_p outn third_p source2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_gain2_n outp third_n source2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.6 kohm, 0.42 V drop at tt, near the buffer's former input level
xr_load2_p vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xr_load2_n vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.8

* wire estimates, the banks are about 70 um long
cw_first_p first_p vss 3f
cw_first_n first_n vss 3f
cw_second_p second_p vss 3f
cw_second_n second_n vss 3f
cw_couple_p couple_p vss 3f
cw_couple_n couple_n vss 3f
cw_third_p third_p vss 3f
cw_third_n third_n vss 3f
cw_ib ib vss 10f
.ends summing_filter
