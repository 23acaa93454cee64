Cedrel slew: unity-gain buffer into 2 pF stepped up and down by 0.22 VDD
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 1u
.param settle_high=1
.include benches/pins.inc

* INPUT STEPS
* 0.7 V to 1.1 V at 1.8 V, scaled with the supply, with the input resting midway so that out
* steps about its own rest level. A larger step takes out beyond its linear swing, where the
* servo conducts hard and moves out's levels during the hold. The falling edge already
* slews at this size.
.param low={vdd * 7 / 18}
.param high={vdd * 11 / 18}
vin in_s 0 pwl(0 {vdd / 2} 25u {vdd / 2} 25.001u {low} 30u {low} 30.001u {high} 35u {high} 35.001u {low})
rin in_s inp 1k
xdut vdd 0 inp out out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out in_s
tran 1n 40u 0 20n

* LEVELS
* out's own level over the last microsecond before each edge, and its spread there
meas tran low_level avg out from=29u to=30u
meas tran low_least min out from=29u to=30u
meas tran low_most max out from=29u to=30u
meas tran high_level avg out from=34u to=35u
meas tran high_least min out from=34u to=35u
meas tran high_most max out from=34u to=35u
meas tran end_level avg out from=39u to=40u
meas tran end_least min out from=39u to=40u
meas tran end_most max out from=39u to=40u
let spread = max(max(low_most - low_least, high_most - high_least), end_most - end_least)
let rise_step = high_level - low_level
let fall_step = high_level - end_level
meas tran drive_low avg in_s from=29u to=30u
meas tran drive_high avg in_s from=34u to=35u
let drive = drive_high - drive_low
echo "slew: out at $&low_level, $&high_level and $&end_level V, spread $&spread V"

* EDGES
* Slew between 20 % and 80 % of each of out's own steps
let rise_from = low_level + 0.2 * rise_step
let rise_to = low_level + 0.8 * rise_step
let fall_from = high_level - 0.2 * fall_step
let fall_to = high_level - 0.8 * fall_step
meas tran rise_start when out=$&rise_from rise=1 from=30u to=35u
meas tran rise_end when out=$&rise_to rise=1 from=30u to=35u
meas tran fall_start when out=$&fall_from fall=1 from=35u to=40u
meas tran fall_end when out=$&fall_to fall=1 from=35u to=40u
let rise_slew = 0.6 * rise_step / (rise_end - rise_start) * 1e-6
let fall_slew = 0.6 * fall_step / (fall_end - fall_start) * 1e-6
let slew = min(rise_slew, fall_slew)
echo "slew: rising $&rise_slew V/us, falling $&fall_slew V/us"

* No figure if out follows less than 80 % of the input's step, which means it has left its
* linear swing, or if a level still moves by 5 % of the step within the last microsecond
if min(rise_step, fall_step) < 0.8 * drive
  echo "slew: out steps by $&rise_step and $&fall_step V against an input step of $&drive V, no figure"
else
  if spread > 0.05 * min(rise_step, fall_step)
    echo "slew: out is not settled before an edge, no figure"
  else
    echo "slew_v_us = $&slew"
  end
end
.endc
.end
