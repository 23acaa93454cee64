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
* DC operating point with settle low: the level that out settles to
alter vsettle dc=0
op
let op_mv = (v(out) - v(xdut.vb)) * 1e3
set op_mv = "$&op_mv"
* The averager's rest at the same operating point, for its window about VDD/2 (printed only)
let vf_rest_v = v(xdut.vf)
let vf_rest_share = v(xdut.vf) / {vdd}
print vf_rest_v vf_rest_share

save out xdut.vb
* The floating nodes return over tens of ms when cold (the averager's pseudo-resistor gate,
* released at the feedback return, climbs to its level on pA), so the run is long; nothing
* moves fast after release, and the step is left free after 1 ms
tran 0.1u 160m 0 50u uic
let offset = out - xdut.vb
meas tran early avg offset from=0.4m to=0.5m
meas tran before avg offset from=158m to=159m
meas tran later avg offset from=159m to=160m
let drift = abs(later - before)
let early_mv = early * 1e3
let offset_mv = later * 1e3
let gap = abs(offset_mv - $op_mv)
echo "offset: out less vb $&early_mv mV at 0.5 ms, $&offset_mv mV over 159 to 160 ms, $op_mv mV at the DC operating point"

* Out must drift by less than 0.1 mV in the last ms to count as settled, and the settled
* level must be the operating point's within 0.5 mV
if drift > 0.1e-3
  echo "offset: out still drifts by more than 0.1 mV per ms at 160 ms, no figure"
else
  if gap > 0.5
    echo "offset: the transient settles 0.5 mV or more away from the DC operating point, no figure"
  else
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
