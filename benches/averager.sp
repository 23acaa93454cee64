Cedrel averager: feedback loop opened at the feedback return vfb

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc
xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd 0 cedrel_bias

* INPUTS
vin in_s 0 0.9
rinp in_s inp 1k
rinn in_s inn 1k

* INPUT NETWORK WITH THE AVERAGER LOOP BROKEN AT ITS FEEDBACK RETURN
* vf carries 16 pF of 2C and the trim array, and vfb about 1 pF of feedback capacitors,
* so the two sides are close and the loop gain is read by double injection
xcore inp inn vf vfb gp gn out1 out vb vbn vbp vbr vbrn settle settle_b
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd 0 cedrel_core
xstage2 out1 out vbn settle_b vdd 0 cedrel_stage2
cl out 0 2p
vinject vfb vf dc 0 ac 1
iinject 0 vfb dc 0 ac 0

.control
set num_threads=1
ac dec 40 1 1e9
let vx = v(vfb)
let vy = v(vf)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1e9
let iy = -i(vinject)
wrdata loop.txt ac1.vx ac1.vy iy
.endc
.end
