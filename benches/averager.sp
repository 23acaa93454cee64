Cedrel averager: feedback loop opened at the feedback return vfb

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc
xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd 0 cedrel_bias

* INPUTS
* Inputs at a fixed 0.9 V; the closed-loop run drives their common mode
vin in_s 0 dc 0.9 ac 0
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

* Closed loop, common mode at both inputs: vf should be -1/2 of it, in phase. The lag is
* vf's phase behind that ideal at 20 and 200 kHz, the ends of the baseband's rejection rows
alter @vinject[acmag] = 0
alter @iinject[acmag] = 0
alter @vin[acmag] = 1
ac lin 10 20k 200k
let lag = 180 - phase(v(vf)) * 180 / pi
let lag_20k_deg = lag[0]
let lag_200k_deg = lag[9]
print lag_20k_deg lag_200k_deg
.endc
.end
