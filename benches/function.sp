Cedrel function: common-mode rejection of the whole circuit in a transient, default code
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
ibd rail ibiasd 1u

* INPUTS
* Both inputs sit at their level until settle has fallen; the tones start at 40 us
vlevel level 0 0.9
vcm cm level dc 0 sin(0 0.4 20k 40u 0 0)
vdm dm 0 dc 0 sin(0 5u 20k 40u 0 0)
ecp cmp_s 0 vol='v(cm)'
ecn cmn_s 0 vol='v(cm)'
edp dmp_s 0 vol='v(level) + 0.5 * v(dm)'
edn dmn_s 0 vol='v(level) - 0.5 * v(dm)'
rcp cmp_s cmp 1k
rcn cmn_s cmn 1k
rdp dmp_s dmp 1k
rdn dmn_s dmn 1k

* SETTLE AND TRIM PINS
.param settle_high=1
.include benches/pins.inc

* COMMON-MODE AND DIFFERENTIAL COPIES
xcm vdd 0 cmp cmn outcm ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
xdm vdd 0 dmp dmn outdm ibiasd settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
clcm outcm 0 2p
cldm outdm 0 2p

.control
set num_threads=1
save outcm outdm cm dm level
tran 0.1u 440u 0 0.2u
* tools.rejection reads the tones over whole periods from 240 us
wrdata function_tones.txt outcm cm outdm dm
.endc
.end
