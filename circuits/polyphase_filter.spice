.subckt polyphase_filter inp inn ip in qp qn t3 t2 t1 t0 vss

* common mode of the inputs
xr_cm_p inp vcm vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr_cm_n inn vcm vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* decoupling, 2 pF
xc_cm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* I path, RC low-pass
xb_i_p inp ip t3 t2 t1 t0 vss tuning_bank scale=1
xb_i_n inn in t3 t2 t1 t0 vss tuning_bank scale=1
* 0.5 pF as four units of the common-centroid row
xc_i_p ip vcm capacitor_unit
xc_i_n in vcm capacitor_unit

* Q path, CR high-pass, switches on the vcm side
* 0.5 pF as four units, top plates on the outputs as in the I path
xc_q_p qp inp capacitor_unit
xc_q_n qn inn capacitor_unit
xb_q_p vcm qp t3 t2 t1 t0 vss tuning_bank scale=1
xb_q_n vcm qn t3 t2 t1 t0 vss tuning_bank scale=1

.ends polyphase_filter

.subckt capacitor_unit top bottom
* four 7.71 um units hold 0.5 pF with their larger perimeter
xc_1 top bottom sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71
xc_2 top bottom sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71
xc_3 top bottom sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71
xc_4 top bottom sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71
.ends capacitor_unit
