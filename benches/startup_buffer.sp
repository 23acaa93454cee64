Cedrel start-up in the unity-gain buffer: supply ramp from zero with settle held for the first 20 us
.include spice/cedrel_core.spice
.include spice/cedrel.spice

* SUPPLY AND BIAS
* Supply and bias current ramp together over 10 us; the trim code follows the supply
vsupply vdd 0 pwl(0 0 10u {vdd})
ib vdd ibias pwl(0 0 10u 1u)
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

xdut vdd 0 inp out out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out xdut.vb
tran 0.1u 800u 0 0.5u uic
linearize out xdut.vb

* A DC solve of this circuit does not converge at every corner, so the operating point is
* the end of the run. It counts only if out is flat to 1 mV over the last 100 us and sits
* within 0.1 V of vb, where the servo puts it; otherwise out never settled.
let target = out[length(out) - 1]
let bias = xdut.vb[length(out) - 1]
meas tran earlier find out at=700u
let drift = abs(target - earlier)
let distance = abs(target - bias)
let beyond = floor(abs(out - target) / 0.01)
let outside = beyond / (beyond + 1e-30)
let last = vecmax(time * outside)
let settle_us = last * 1e6
if drift > 1e-3
  let settle_us = 800
end
if distance > 0.1
  let settle_us = 800
end
echo "startup: out at the end $&target, vb $&bias, drift over the last 100 us $&drift"
echo "settle_us = $&settle_us"
.endc
.end
