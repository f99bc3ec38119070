.subckt limiting_amplifier inp inn outp outn bias vdd vss

* stage 1
* split tails and a source capacitor give no gain at dc, so the dc path
* through the I filter brings no upstream offset into the I amplifier
* half tails, 0.265 mA each, 40 um2 each
xm_tail1_p tail1_p bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm_tail1_n tail1_n bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 1.5 pF, well under 2/gm at the clock
xc_source1 tail1_p tail1_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* pair at about 4 uA/um for gain
xm_in1_p stage1_n inp tail1_p tail1_p sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm_in1_n stage1_p inn tail1_n tail1_n sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 1.7 kohm loads, 0.45 V common mode for gain
xr_load1_p stage1_p vss vss sky130_fd_pr__res_high_po w=5.73 l=28.7
xr_load1_n stage1_n vss vss sky130_fd_pr__res_high_po w=5.73 l=28.7

* stage 2
* half tails, 0.265 mA each, 40 um2 each
xm_tail2_p tail2_p bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm_tail2_n tail2_n bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 1.5 pF, well under 2/gm at the clock
xc_source2 tail2_p tail2_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xm_in2_p stage2_n stage1_p tail2_p tail2_p sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm_in2_n stage2_p stage1_n tail2_n tail2_n sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* loads
xr_load2_p stage2_p vss vss sky130_fd_pr__res_high_po w=5.73 l=28.7
xr_load2_n stage2_n vss vss sky130_fd_pr__res_high_po w=5.73 l=28.7

* stage 3
* tail 0.53 mA, 80 um2 for matching
xm_tail3 tail3 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm_in3_p stage3_n stage2_p tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm_in3_n stage3_p stage2_n tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* loads
xr_load3_p stage3_p vss vss sky130_fd_pr__res_high_po w=5.73 l=28.7
xr_load3_n stage3_n vss vss sky130_fd_pr__res_high_po w=5.73 l=28.7

* stage 4, the limiter
* tail 0.53 mA, 80 um2 for matching
xm_tail4 tail4 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm_in4_p stage4_n stage3_p tail4 tail4 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm_in4_n stage4_p stage3_n tail4 tail4 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 1.1 kohm loads, 0.3 V common mode for the followers
xr_load4_p stage4_p vss vss sky130_fd_pr__res_high_po w=5.73 l=18.7
xr_load4_n stage4_n vss vss sky130_fd_pr__res_high_po w=5.73 l=18.7

* follower sources 0.35 mA
xm_follower_src_p outp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xm_follower_src_n outn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
* followers lift the common mode to about 1.1 V, body on the source
xm_follower_p vss stage4_p outp outp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm_follower_n vss stage4_n outn outn sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends limiting_amplifier
