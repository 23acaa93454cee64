Cedrel distortion: unity-gain buffer into 2 pF driven by a 20 kHz tone in sixteen rising steps
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 1u
.param settle_high=1
.include benches/pins.inc

* STAIRCASE
* Sixteen sine sources in series, each adding vdd/32 of amplitude from the start of its own
* step, so the input reaches 0 V and vdd in the last one. A step lasts three periods and
* starts at a zero crossing, so the input's mean never moves; tools.distortion reads the last
* two periods of each.
.param rise=vdd/32
vstep1 in_s s1 sin(0 {rise} 20k 100u 0 0)
vstep2 s1 s2 sin(0 {rise} 20k 250u 0 0)
vstep3 s2 s3 sin(0 {rise} 20k 400u 0 0)
vstep4 s3 s4 sin(0 {rise} 20k 550u 0 0)
vstep5 s4 s5 sin(0 {rise} 20k 700u 0 0)
vstep6 s5 s6 sin(0 {rise} 20k 850u 0 0)
vstep7 s6 s7 sin(0 {rise} 20k 1000u 0 0)
vstep8 s7 s8 sin(0 {rise} 20k 1150u 0 0)
vstep9 s8 s9 sin(0 {rise} 20k 1300u 0 0)
vstep10 s9 s10 sin(0 {rise} 20k 1450u 0 0)
vstep11 s10 s11 sin(0 {rise} 20k 1600u 0 0)
vstep12 s11 s12 sin(0 {rise} 20k 1750u 0 0)
vstep13 s12 s13 sin(0 {rise} 20k 1900u 0 0)
vstep14 s13 s14 sin(0 {rise} 20k 2050u 0 0)
vstep15 s14 s15 sin(0 {rise} 20k 2200u 0 0)
vstep16 s15 mid sin(0 {rise} 20k 2350u 0 0)
vmid mid 0 {vdd / 2}

* BUFFER
rin in_s inp 1k
xdut vdd 0 inp out out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

.control
set num_threads=1
save out in_s
tran 0.1u 2.5m 0 0.2u
wrdata distortion.txt out in_s
.endc
.end
