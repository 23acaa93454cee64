Cedrel start-up: supply ramp from zero with settle held for the first 20 us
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
rinn in_s inn 1k
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out vdd
tran 0.1u 800u 0 0.5u uic
let final = vdd[length(vdd) - 1]
let settled = out[length(out) - 1]

* Operating point of the same circuit with every source at its final value
alter @vsupply[pwl] = [ 0 $&final 1 $&final ]
alter @ib[pwl] = [ 0 1u 1 1u ]
alter @vsettle[pwl] = [ 0 0 1 0 ]
alter @vone[pwl] = [ 0 $&final 1 $&final ]
alter @vin[pwl] = [ 0 0.9 1 0.9 ]
op
let target = v(out)
setplot tran1
let outside = abs(out - target) gt 0.01
let last = vecmax(time * outside)
let settle_us = last * 1e6
echo "startup: out at the end $&settled, operating point $&target"
echo "settle_us = $&settle_us"
.endc
.end
