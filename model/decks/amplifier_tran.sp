model amplifier_tran: amplifier output against input level, loaded by the modulator
.include blocks.inc

* the receiver's bias leg is unused here
rrx vdd ib_rx 10k

xamp_bias ib_amp nbias vdd 0 amplifier_bias
c_nbias nbias 0 10f
xamp_i drive_ip drive_in ip in nbias vdd 0 limiting_amplifier
xamp_q drive_qp drive_qn qp qn nbias vdd 0 limiting_amplifier
cw_ip ip 0 6f
cw_in in 0 6f
cw_qp qp 0 6f
cw_qn qn 0 6f

* sine drive in quadrature at the polyphase level, Q leading
.param level=@LEVEL@ drive=0.1
vdrive_ip drive_ip 0 sin({level} {drive/2} {freq} 0 0 0)
vdrive_in drive_in 0 sin({level} {-drive/2} {freq} 0 0 0)
vdrive_qp drive_qp 0 sin({level} {drive/2} {freq} 0 0 90)
vdrive_qn drive_qn 0 sin({level} {-drive/2} {freq} 0 0 90)

* code (15, 15)
xmod ip in qp qn 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd mod_p mod_n ib_mod vdd 0 vector_modulator
rbuf ib_buf 0 10k
cmod_p mod_p 0 30f
cmod_n mod_n 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = 8/freq_hz
foreach drive @DRIVES@
  alterparam drive = $drive
  reset
  tran 10p $&stop
  let amp_i = v(ip) - v(in)
  let amp_q = v(qp) - v(qn)
  let drive_i = v(drive_ip) - v(drive_in)
  wrdata amplifier_$drive amp_i amp_q drive_i
  destroy all
end
.endc
.end
