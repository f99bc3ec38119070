.subckt pfet_tuning_bank drive far t3b t2b t1b t0b vdd vss scale=6 lf=2.891 l0=18.167 l1=8.53 l2=3.764 l3=1.395

* The tuning bank's law, 640*scale ohm at word 0 and 1 + 0.194 n in conductance, for nodes
* near vdd. Segments are turned on by low gates. Every resistor is 0.35 um wide to keep its
* capacitance low at these impedances, so the 0.7 kohm head does not scale with the length
* and every scale needs lengths of its own, fitted at tt with the switches included.

* fixed part
xr_fixed drive far vss sky130_fd_pr__res_high_po w=0.35 l={lf}

* segment 1
xr_seg0 mid0 far vss sky130_fd_pr__res_high_po w=0.35 l={l0}
* lvt, under 10% of its segment at ss with the gate at vss
xm_sw0 drive gate0 mid0 vdd sky130_fd_pr__pfet_01v8_lvt w={30/scale} l=0.35 ad={8.7/scale} as={8.7/scale} pd={2*(30/scale+0.29)} ps={2*(30/scale+0.29)}
* 21 kohm feed lets the gate follow the channel
xr_gate0 t0b gate0 vss sky130_fd_pr__res_high_po w=0.35 l=24

* segment 2
xr_seg1 mid1 far vss sky130_fd_pr__res_high_po w=0.35 l={l1}
xm_sw1 drive gate1 mid1 vdd sky130_fd_pr__pfet_01v8_lvt w={60/scale} l=0.35 ad={17.4/scale} as={17.4/scale} pd={2*(60/scale+0.29)} ps={2*(60/scale+0.29)}
xr_gate1 t1b gate1 vss sky130_fd_pr__res_high_po w=0.35 l=24

* segment 4
xr_seg2 mid2 far vss sky130_fd_pr__res_high_po w=0.35 l={l2}
xm_sw2 drive gate2 mid2 vdd sky130_fd_pr__pfet_01v8_lvt w={120/scale} l=0.35 ad={34.8/scale} as={34.8/scale} pd={2*(120/scale+0.29)} ps={2*(120/scale+0.29)}
xr_gate2 t2b gate2 vss sky130_fd_pr__res_high_po w=0.35 l=24

* segment 8
xr_seg3 mid3 far vss sky130_fd_pr__res_high_po w=0.35 l={l3}
xm_sw3 drive gate3 mid3 vdd sky130_fd_pr__pfet_01v8_lvt w={240/scale} l=0.35 ad={69.6/scale} as={69.6/scale} pd={2*(240/scale+0.29)} ps={2*(240/scale+0.29)}
xr_gate3 t3b gate3 vss sky130_fd_pr__res_high_po w=0.35 l=24

.ends pfet_tuning_bank
