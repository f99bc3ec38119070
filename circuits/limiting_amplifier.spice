.subckt limiting_amplifier inp inn outp outn bias vdd vss

* gate level, the drop of one stage load
* 25 uA at the tail current density
xm_level level bias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 12 kohm
xr_level vdd level vss sky130_fd_pr__res_high_po w=0.35 l=11.0
* 0.2 pF keeps the two coupled stages apart
xc_level level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input coupling
* 150 fF, several times the gate, equal on I and Q
xc_couple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xc_couple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* 30 kohm feeds, corner about 30 MHz
xr_gate_p level gate_p vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xr_gate_n level gate_n vss sky130_fd_pr__res_high_po w=0.35 l=27.5

* stage 1
* The first three stages run at low current into high loads. Their poles near
* 1.8 GHz cut the third harmonic before the limiting stages, which would
* otherwise turn it into quadrature error.
* tail 0.1 mA, 1:1 with the diode
xm_tail1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair, 4 um fingers, since 3 um fingers fall in a broken ff model bin
xm_in1_p stage1_n gate_p tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_in1_n stage1_p gate_n tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 6 kohm, 0.3 V drop
xr_load1_p vdd stage1_p vss sky130_fd_pr__res_high_po w=1.41 l=23.25
xr_load1_n vdd stage1_n vss sky130_fd_pr__res_high_po w=1.41 l=23.25

* stage 2
* tail 0.1 mA, 1:1 with the diode
xm_tail2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair as in stage 1
xm_in2_p stage2_n stage1_p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_in2_n stage2_p stage1_n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 6 kohm, 0.3 V drop
xr_load2_p vdd stage2_p vss sky130_fd_pr__res_high_po w=1.41 l=23.25
xr_load2_n vdd stage2_n vss sky130_fd_pr__res_high_po w=1.41 l=23.25

* coupling to stage 3
* Every second stage is ac coupled. An offset amplified over the whole chain
* would shift the later stages off balance and skew the word search.
* 100 fF, 30 kohm feeds
xc_couple2_p stage2_p gate3_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc_couple2_n stage2_n gate3_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xr_gate3_p level gate3_p vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xr_gate3_n level gate3_n vss sky130_fd_pr__res_high_po w=0.35 l=27.5

* stage 3
* tail 0.1 mA, 1:1 with the diode
xm_tail3 tail3 bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair as in stage 1
xm_in3_p stage3_n gate3_p tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_in3_n stage3_p gate3_n tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 6 kohm, 0.3 V drop
xr_load3_p vdd stage3_p vss sky130_fd_pr__res_high_po w=1.41 l=23.25
xr_load3_n vdd stage3_n vss sky130_fd_pr__res_high_po w=1.41 l=23.25

* stage 4
* tail 0.4 mA, 4:1 from the diode
xm_tail4 tail4 bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair as in stage 1
xm_in4_p stage4_n stage3_p tail4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_in4_n stage4_p stage3_n tail4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 2 kohm, 0.4 V drop, for gain at 100 C and low R
xr_load4_p vdd stage4_p vss sky130_fd_pr__res_high_po w=1.41 l=7.75
xr_load4_n vdd stage4_n vss sky130_fd_pr__res_high_po w=1.41 l=7.75

* coupling to stage 5
* 100 fF, 30 kohm feeds
xc_couple4_p stage4_p gate5_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc_couple4_n stage4_n gate5_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xr_gate5_p level gate5_p vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xr_gate5_n level gate5_n vss sky130_fd_pr__res_high_po w=0.35 l=27.5

* stage 5
* tail 0.4 mA, 4:1 from the diode
xm_tail5 tail5 bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair as in stage 1
xm_in5_p stage5_n gate5_p tail5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_in5_n stage5_p gate5_n tail5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 2 kohm as in stage 4
xr_load5_p vdd stage5_p vss sky130_fd_pr__res_high_po w=1.41 l=7.75
xr_load5_n vdd stage5_n vss sky130_fd_pr__res_high_po w=1.41 l=7.75

* stage 6
* tail 0.4 mA, 4:1 from the diode
xm_tail6 tail6 bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair as in stage 1
xm_in6_p stage6_n stage5_p tail6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_in6_n stage6_p stage5_n tail6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 2 kohm as in stage 4
xr_load6_p vdd stage6_p vss sky130_fd_pr__res_high_po w=1.41 l=7.75
xr_load6_n vdd stage6_n vss sky130_fd_pr__res_high_po w=1.41 l=7.75

* output stage
* The stage switches fully, so the tail current times the load sets the level,
* about 250 to 310 mVppd at the fundamental, whatever the input amplitude.
* tail 0.6 mA, 6:1 from the diode
xm_tail_out tail_out bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* pair wide enough to switch on the stage 6 swing
xm_out_p outn stage6_p tail_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm_out_n outp stage6_n tail_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 1.55 kohm, common mode about 1.1 V at ss, 1.62 V
xr_cm_p vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=12.15
xr_cm_n vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=12.15
* 420 ohm across the outputs sets the swing, wide for matching
xr_swing outp outn vss sky130_fd_pr__res_high_po w=5.73 l=6.57

.ends limiting_amplifier
