model modulator_op: weight of every tree, both axes, with the gates at the amplifier levels
.include blocks.inc

rrx vdd ib_rx 10k
ramp vdd ib_amp 10k
rbuf ib_buf 0 10k

* gates held where the amplifiers rest, I and Q both positive
vgate_ip ip 0 @HIGH@
vgate_in in 0 @LOW@
vgate_qp qp 0 @HIGH@
vgate_qn qn 0 @LOW@

vcode9 c9 0 0
vcode8 c8 0 0
vcode7 c7 0 0
vcode6 c6 0 0
vcode5 c5 0 0
vcode4 c4 0 0
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0
xmod ip in qp qn c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 mod_p mod_n ib_mod vdd 0 vector_modulator
* the summing filter's banks draw no current, so the outputs carry no other load

.control
set num_threads=1
op
let out = v(mod_p) - v(mod_n)
echo "rest $&out"
destroy all
foreach bit 8 7 6 5 3 2 1 0
  alter @vcode$bit[dc] = $&supply
  op
  let out = v(mod_p) - v(mod_n)
  echo "tree $bit $&out"
  destroy all
  alter @vcode$bit[dc] = 0
end
.endc
.end
