Cedrel swing: shift of the unity-gain buffer's output mean under a 0.8 Vpp 20 kHz input
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=1
.include benches/pins.inc

* BUFFER
* The input rests at 0.9 V until the tone starts at 400 us
vin in_s 0 dc 0.9 sin(0.9 0.4 20k 400u 0 0)
rin in_s inp 1k
xdut vdd 0 inp out out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out
tran 0.2u 2.4m 0 0.5u

* REFERENCE
* Two whole periods just before the tone, counted only if out is flat there
meas tran rest avg out from=300u to=400u
meas tran rest_low min out from=300u to=400u
meas tran rest_high max out from=300u to=400u
let ripple = rest_high - rest_low

* MEAN WITH THE TONE
* Two whole periods 0.5 ms before the end against the last two, to show the mean has settled
meas tran earlier avg out from=1.8m to=1.9m
meas tran last avg out from=2.3m to=2.4m
let drift = abs(last - earlier)
let shift = (last - rest) * 1e3

echo "swing: reference $&rest, ripple $&ripple; mean with the tone $&last, drift $&drift"
if ripple > 1e-3
  echo "swing: out is not flat before the tone, no figure"
else
  if drift > 2e-3
    echo "swing: the mean with the tone has not settled, no figure"
  else
    echo "shift_mv = $&shift"
  end
end
.endc
.end
