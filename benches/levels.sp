Cedrel floating-node levels: DC solve at the sign-off gmin, then again at a tenth of it
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u

* INPUTS
vin in_s 0 0.9
rinp in_s inp 1k
rinn in_s inn 1k

* SETTLE AND TRIM PINS
.param settle_high=0
.include benches/pins.inc

xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
* vf is listed with the averager gate because the driver pins ga at its Vgs, so a gate bias
* set by leakage shows up at vf, 130 times larger
set nodes = ( xdut.gp xdut.gn xdut.xcore.xtrim_xp xdut.xcore.xtrim_xn xdut.xcore.xavg_ga xdut.xcore.xavg_gr xdut.xcore.xavg_mid xdut.vf xdut.vbr )

* FIRST SOLVE AT THE SIGN-OFF GMIN
* The header sets gmin=1e-13. tools.levels voids the run if either solve fell back to a
* transient operating point, since the levels would then be those of a transient.
op
let first = vector(9)
let index = 0
foreach node $nodes
  let first[index] = v($node)
  let index = index + 1
end

* SECOND SOLVE
option gmin=1e-14
op
let move = 0
let index = 0
foreach node $nodes
  let before = op1.first[index]
  let after = v($node)
  echo "level $node: $&before V at gmin 1e-13, $&after V at gmin 1e-14"
  let delta = abs(after - before)
  if delta > move
    let move = delta
  end
  let index = index + 1
end
let move_mv = 1000 * move
echo "move_mv = $&move_mv"
.endc
.end
