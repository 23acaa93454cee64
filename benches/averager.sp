Cedrel averager: feedback loop opened at the feedback return vfb
.include spice/cedrel_core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc
xbias ibias settle vb vbn vbp vbr settle_b vdd 0 cedrel_bias

* INPUTS
vin in_s 0 0.9
rinp in_s inp 1k
rinn in_s inn 1k

* INPUT NETWORK WITH THE AVERAGER LOOP OPENED
* vf keeps its real loads: pair, trim, and a second averager whose feedback network hangs
* on vf as the opened one's would, its own output held so that it adds no Miller gain
xpair inp inn vf gp gn out1 vb vbn vbr out settle settle_b vdd 0 cedrel_pair
xtrim gp gn vf vb vbr trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ settle settle_b vdd 0 cedrel_trim
xstage2 out1 out vbn vdd 0 cedrel_stage2
cl out 0 2p
xavg inp inn vf vfb vbp vb vbr settle settle_b vdd 0 cedrel_avg
lbreak vf vfb 1e12
cbreak vfb drive 1
vdrive drive 0 dc 0 ac 1
xload inp inn held vf vbp vb vbr settle settle_b vdd 0 cedrel_avg
lhold vf held 1e12
chold held 0 1

.control
set num_threads=1
ac dec 40 1k 1e9
let loop = -v(vf) / v(vfb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* cph may start a turn away; refer it to the low-frequency phase
let turns = floor(loop_deg[0] / 360 + 0.5)
let loop_deg = loop_deg - 360 * turns
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_deg at=crossing
let pm = 180 + phase
echo "pm_deg = $&pm"
.endc
.end
