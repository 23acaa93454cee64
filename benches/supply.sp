Cedrel supply: idle supply current from a transient
.include spice/cedrel.spice

* SUPPLY AND BIAS
* ibias comes from its own rail so that vdd carries the macro's current alone
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u

* INPUTS AND PINS
vin in_s 0 0.9
rinp in_s inp 1k
rinn in_s inn 1k
.param settle_high=1
.include benches/pins.inc
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save i(vdd)
tran 0.1u 100u 0 0.5u
meas tran current avg i(vdd) from=60u to=100u
let idd = -current * 1e6
echo "idd_ua = $&idd"
.endc
.end
