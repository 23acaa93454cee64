Cedrel swing: unity-gain buffer with a 0.8 Vpp 20 kHz input, mean and clipping of the output
.include spice/cedrel_core.spice
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=1
.include benches/pins.inc

* INPUT
* The tone starts after settle has fallen, around the mean level of 0.9 V
vin in_s 0 dc 0.9 sin(0.9 0.4 20k 40u 0 0)
rin in_s inp 1k
xdut vdd 0 inp out out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out inp
tran 0.2u 2.04m 0 0.5u
meas tran out_mean avg out from=1.94m to=2.04m
meas tran in_mean avg inp from=1.94m to=2.04m
meas tran out_low min out from=1.94m to=2.04m
meas tran out_high max out from=1.94m to=2.04m
meas tran in_low min inp from=1.94m to=2.04m
meas tran in_high max inp from=1.94m to=2.04m
let shift_mv = (out_mean - in_mean) * 1e3
let error_low_mv = (out_low - in_low) * 1e3
let error_high_mv = (out_high - in_high) * 1e3
echo "shift_mv = $&shift_mv"
echo "error_low_mv = $&error_low_mv"
echo "error_high_mv = $&error_high_mv"
.endc
.end
