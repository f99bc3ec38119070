amplifier_bias: current into the nmos diode
vdd vdd 0 {vdd}
* the shared branch of the gated bias, 200 uA
ibranch ib_amp 0 200u
* ammeter on the nmos diode's source
vmeter vss 0 0
xdut ib_amp nbias vdd vss amplifier_bias

.control
set num_threads=1
op
let diode_ua = 1e6*i(vmeter)
print diode_ua
.endc
.end
