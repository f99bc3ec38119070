filter_bias: buffer tail current copied from the diode
vdd vdd 0 {vdd}
ifeed ib_filter 0 175u
xdut ib_filter vdd 0 filter_bias
* the harmonic filter's buffer tail, drain held at 1.2 V through the ammeter
xm_copy tail ib_filter vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
vmeter tail 0 1.2

.control
set num_threads=1
op
let copy_ma = 1e3*i(vmeter)
print copy_ma
.endc
.end
