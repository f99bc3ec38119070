.subckt clock_receiver clk_p clk_n outp outn ib vdd vss

* 1.5 pF, since the wide pair's gate takes about a quarter of the swing at 0.5 pF
xc_inp clk_p gate_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc_inn clk_n gate_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 10 kohm gate returns. With the 1.5 pF this settles in about 15 ns, and
* the I path carries any step in the receiver output level on to the I amplifier.
xr_gate_p gate_p gate_level vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xr_gate_n gate_n gate_level vss sky130_fd_pr__res_high_po w=0.35 l=9.5

* gate level
* The gates sit near the output common mode, about 0.39 V, because gates at vss
* left the pair in triode at ff and 100 C. The level settles about 100 ns after
* wake-up, which moves the receiver phase by under 0.3 deg.
* 16 uA, a tenth of the diode at a higher Vsd
xm_level gate_level ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 29 kohm
xr_level gate_level vss vss sky130_fd_pr__res_high_po w=0.35 l=28

* bias mirror
* The diode, level and tail are standard-Vt because in power-down their gates sit at
* vdd, where the lvt tail leaked 9.6 uA at ff and 100 C.
* local diode, 125 uA
xm_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* tail 2.5 mA, 22.5:1 from the diode, since the diode sits at a higher Vsd than the tail
* and 20:1 left the tail 12% short
xm_tail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
* wire estimate
c_tail tail vss 5f

* input pair, wide for gain at 1.25 mA a side
xm_in_p outn gate_p tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xm_in_n outp gate_n tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* 300 ohm loads, 0.375 V common mode at 1.25 mA
xr_load_p outp vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xr_load_n outn vss vss sky130_fd_pr__res_high_po w=5.73 l=4.1

.ends clock_receiver
