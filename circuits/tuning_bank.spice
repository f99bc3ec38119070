.subckt tuning_bank drive far t3 t2 t1 t0 vss scale=1

* fixed part, 640 ohm at scale 1
xr_fixed drive far vss sky130_fd_pr__res_high_po w=5.73 l={10*scale}

* segment 1, 3.3 kohm at scale 1
xr_seg0 mid0 far vss sky130_fd_pr__res_high_po w=0.69 l={5.6*scale}
* switch under 10% of its segment at ss, 100 C
xm_sw0 drive gate0 mid0 vss sky130_fd_pr__nfet_01v8 w={5/scale} l=0.15 nf=1 ad={1.45/scale} as={1.45/scale} pd={2*(5/scale+0.29)} ps={2*(5/scale+0.29)}
* 21 kohm feed lets the gate follow the channel
xr_gate0 t0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=24

* segment 2, 1.6 kohm at scale 1
xr_seg1 mid1 far vss sky130_fd_pr__res_high_po w=1.41 l={5.6*scale}
* switch under 10% of its segment at ss, 100 C
xm_sw1 drive gate1 mid1 vss sky130_fd_pr__nfet_01v8 w={10/scale} l=0.15 nf=2 ad={1.45/scale} as={2.9/scale} pd={2*(5/scale+0.29)} ps={4*(5/scale+0.29)}
* 21 kohm feed lets the gate follow the channel
xr_gate1 t1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=24

* segment 4, 825 ohm at scale 1
xr_seg2 mid2 far vss sky130_fd_pr__res_high_po w=2.85 l={5.6*scale}
* switch under 10% of its segment at ss, 100 C
xm_sw2 drive gate2 mid2 vss sky130_fd_pr__nfet_01v8 w={20/scale} l=0.15 nf=4 ad={2.9/scale} as={4.35/scale} pd={4*(5/scale+0.29)} ps={6*(5/scale+0.29)}
* 21 kohm feed lets the gate follow the channel
xr_gate2 t2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=24

* segment 8, 412 ohm at scale 1
xr_seg3 mid3 far vss sky130_fd_pr__res_high_po w=5.73 l={5.6*scale}
* switch under 10% of its segment at ss, 100 C
xm_sw3 drive gate3 mid3 vss sky130_fd_pr__nfet_01v8 w={40/scale} l=0.15 nf=8 ad={5.8/scale} as={7.25/scale} pd={8*(5/scale+0.29)} ps={10*(5/scale+0.29)}
* 21 kohm feed lets the gate follow the channel
xr_gate3 t3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=24

.ends tuning_bank
