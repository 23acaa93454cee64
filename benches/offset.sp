Cedrel offset: out less vb after a supply ramp with settle held high for the first 20 us
.include spice/cedrel.spice

* SUPPLY AND BIAS
* Supply and bias current ramp together over 10 us. Settle stands high from the start; it
* drives gates only, so leading the supply does no harm.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ib vdd ibias dc 1u pwl(0 0 10u 1u)
.param settle_high=1
.include benches/pins.inc

* INPUTS
* Both inputs at their mean level, which follows the supply
vin in_s 0 dc {vdd / 2} pwl(0 0 10u {vdd / 2})
rinp in_s inp 1k
rinn in_s inn 1k
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out xdut.vb
tran 0.1u 500u 0 0.5u uic
let offset = out - xdut.vb
meas tran earlier avg offset from=400u to=450u
meas tran later avg offset from=450u to=500u
let drift = abs(later - earlier)
let offset_mv = later * 1e3
echo "offset: out less vb $&earlier V over 400 to 450 us, $&later V over 450 to 500 us"

* A level still moving by more than 0.2 mV gives no figure
if drift > 0.2e-3
  echo "offset: out has not settled, no figure"
else
  echo "offset_mv = $&offset_mv"
end
.endc
.end
