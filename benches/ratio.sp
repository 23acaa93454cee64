Cedrel core: C to 2C ratio of one gate against the other, with the trim at code 0
* Both inputs carry 1 V and vf -0.5 V at 20 kHz, the averager's ideal response, so each gate's
* holder carries the gate's residue charge; the common part is rejected, the difference is not

* BIAS
* The core alone: its bias nets come from sources at the bias block's levels at tt, schematic
vdd vdd 0 {vdd}
vvb vb 0 0.93
vvbn vbn 0 0.65
vvbp vbp 0 0.63
vvbr vbr 0 0.23
vvbrn vbrn 0 1.24
vsettle settle 0 0
vsettle_b settle_b 0 {vdd}
vcode code 0 0

* CORE
vin in 0 dc 0.9 ac 1
vvf vf 0 dc 0.45 ac -0.5
vgp gp 0 0.93
vgn gn 0 0.93
vrfb rfb 0 0.93
* out1 would sit at the pair's balance with gain of thousands; a source holds it
vout1 out1 0 1.2
xcore in in vf vf gp gn out1 rfb vb vbn vbp vbr vbrn settle settle_b
+ code code code code code code code vdd 0 cedrel_core

.control
set num_threads=1
ac lin 1 20k 20k
let w = 2 * pi * 20e3
let side_p = imag(i(vgp)) / w
let side_n = imag(i(vgn)) / w
let difference = 100 * abs(side_p - side_n) / 4e-12
echo "ratio: residue $&side_p F at gp, $&side_n F at gn"
echo "difference_pct = $&difference"
.endc
.end
