Cedrel noise: input-referred noise at 100 kHz in open-loop use
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc

* INPUTS
* The two 1 kOhm source resistors add about 6 nV/rtHz at 125 C and are counted
vin in_s 0 dc 0.9 ac 1
rinp in_s inp 1k
vref ref_s 0 0.9
rinn ref_s inn 1k
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
noise v(out) vin lin 1 100e3 100e3
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_100k_nv = $&vn_nv"

* input-referred density over frequency, for the datasheet
* The one-point run above makes no integrated plot, so this sweep's density is noise2
noise v(out) vin dec 20 1 100meg
setplot noise2
wrdata inoise.txt inoise_spectrum

* open-loop response from inp, for the datasheet
ac dec 20 1 100meg
let response = v(out)
wrdata openloop.txt response
.endc
.end
