Cedrel start-up: supply ramp from zero with settle held for the first 20 us, open loop and in the buffer
.include spice/cedrel.spice

* SUPPLY AND BIAS
* Supply and bias current ramp together over 10 us; the trim code follows the supply.
* The dc values are the final ones, and only the operating point after the run uses them,
* since the transient starts from zero with uic. ngspice's source stepping fails at ff_cold
* on pwl sources altered to flat values, but converges on these.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ib vdd ibias dc 1u pwl(0 0 10u 1u)
ibb vdd ibiasb dc 1u pwl(0 0 10u 1u)
vsettle settle_s 0 dc 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
rsettle settle_s settle 1k
vone one 0 dc {vdd} pwl(0 0 10u {vdd})
vzero zero 0 0
rsign zero trim_sign 1k
rmag5 one trim_mag5 1k
rmag4 zero trim_mag4 1k
rmag3 one trim_mag3 1k
rmag2 zero trim_mag2 1k
rmag1 one trim_mag1 1k
rmag0 zero trim_mag0 1k

* INPUTS
vin in_s 0 dc 0.9 pwl(0 0 10u 0.9)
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
save out outb xdut.vbr xdut.vbrn
tran 0.1u 800u 0 0.5u uic
linearize out outb xdut.vbr xdut.vbrn
set transient = $curplot

* OPERATING POINT AT THE FINAL SOURCE VALUES
* The same sample's own operating point, with settle low
op
set target_out = $&out
set target_outb = $&outb
set target_vbr = $&xdut.vbr
set target_vbrn = $&xdut.vbrn
setplot $transient
let target_out = $target_out
let target_outb = $target_outb
let target_vbr = $target_vbr
let target_vbrn = $target_vbrn

* SERVO BIAS AT RELEASE
* vbr and vbrn against their own operating point when settle falls, and the last time
* that each lies more than 2 mV from it. The point at 21 us is found on the linearized grid
* from its own step, so it follows any change of the tran step.
let release_point = floor(21e-6 / (time[1] - time[0]) + 0.5)
foreach node vbr vbrn
  let deviation = v(xdut.$node) - target_$node
  let at_release = deviation[release_point]
  let beyond = floor(abs(deviation) / 2e-3)
  let outside = beyond / (beyond + 1e-30)
  let within = vecmax(time * outside) * 1e6
  let release_error_mv = at_release * 1e3
  echo "startup: $node $&release_error_mv mV from its operating point at 21 us, within 2 mV after $&within us"
end

* Settle time: the last time that out lies more than 10 mV from its operating point.
* Where out is inside the window from the ramp on, every sample reads the same time, so the
* largest distance from the operating point after release is printed beside it.
let released = time gt 20.5e-6
foreach node out outb
  let beyond = floor(abs(v($node) - target_$node) / 0.01)
  let outside = beyond / (beyond + 1e-30)
  let settle_$node = vecmax(time * outside) * 1e6
  let release_$node = vecmax(abs(v($node) - target_$node) * released) * 1e3
  let level = target_$node
  let final = v($node)[length(time) - 1]
  echo "startup: $node operating point $&level, at the end $&final"
end
echo "settle_us = $&settle_out"
echo "buffer_settle_us = $&settle_outb"
echo "release_mv = $&release_out"
echo "buffer_release_mv = $&release_outb"
.endc
.end
