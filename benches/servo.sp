Cedrel servo: DC loop through the servo resistor, opened at rfb, open-loop use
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

* AMPLIFIER WITH THE SERVO OPENED
* rfb sees GOhm, so a large inductor keeps the DC loop and the test source drives rfb
xcore inp inn out1 rfb vb vbn vbp vbr settle settle_b
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd 0 cedrel_core
xstage2 out1 out vbn settle_b vdd 0 cedrel_stage2
cl out 0 2p
lbreak out rfb 1e12
cbreak rfb drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1 100e6
let loop = -v(out) / v(rfb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* cph may start a turn away; refer it to the low-frequency phase
let turns = floor(loop_deg[0] / 360 + 0.5)
let loop_deg = loop_deg - 360 * turns
meas ac crossing when loop_db=0 fall=1
meas ac phase find loop_deg at=crossing
let pm = 180 + phase
echo "pm_deg = $&pm"
.endc
.end
