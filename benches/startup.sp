Cedrel start-up: supply ramp from zero with settle held for the first 20 us, open loop and in the buffer
.include spice/cedrel_core.spice
.include spice/cedrel.spice

* SUPPLY AND BIAS
* Supply and bias current ramp together over 10 us; the trim code follows the supply
vsupply vdd 0 pwl(0 0 10u {vdd})
ib vdd ibias pwl(0 0 10u 1u)
ibb vdd ibiasb pwl(0 0 10u 1u)
vsettle settle_s 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
rsettle settle_s settle 1k
vone one 0 pwl(0 0 10u {vdd})
vzero zero 0 0
rsign zero trim_sign 1k
rmag5 one trim_mag5 1k
rmag4 zero trim_mag4 1k
rmag3 one trim_mag3 1k
rmag2 zero trim_mag2 1k
rmag1 one trim_mag1 1k
rmag0 zero trim_mag0 1k

* INPUTS
vin in_s 0 pwl(0 0 10u 0.9)
rinp in_s inp 1k
rinn in_s inn 1k
rinb in_s inb 1k

* OPEN LOOP AND BUFFER COPIES
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
xbuf vdd 0 inb outb outb ibiasb settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p
clb outb 0 2p

.control
set num_threads=1
save out xdut.vb outb xbuf.vb
tran 0.1u 800u 0 0.5u uic
linearize out xdut.vb outb xbuf.vb

* A DC solve of this circuit does not converge at every corner, so the operating point is
* the end of the run. It counts only if the output is flat to 1 mV over the last 100 us and
* sits within 0.1 V of vb, where the servo puts it; otherwise it never settled.
foreach node out outb
  let target = v($node)[length(time) - 1]
  meas tran earlier_$node find v($node) at=700u
  let drift = abs(target - earlier_$node)
  let beyond = floor(abs(v($node) - target) / 0.01)
  let outside = beyond / (beyond + 1e-30)
  let settle_$node = vecmax(time * outside) * 1e6
  if drift > 1e-3
    let settle_$node = 800
  end
  echo "startup: $node at the end $&target, drift over the last 100 us $&drift"
end
let distance_out = abs(out[length(time) - 1] - xdut.vb[length(time) - 1])
let distance_outb = abs(outb[length(time) - 1] - xbuf.vb[length(time) - 1])
if distance_out > 0.1
  let settle_out = 800
end
if distance_outb > 0.1
  let settle_outb = 800
end
echo "startup: distance from vb $&distance_out open loop, $&distance_outb in the buffer"
echo "settle_us = $&settle_out"
echo "buffer_settle_us = $&settle_outb"
.endc
.end
