Cedrel buffer: unity-gain buffer closed through the input capacitor into 2 pF
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc

* BUFFER
* The 10 mV step is the cross-check of the margin; the AC sweeps do not see it
vin in_s 0 dc 0.9 ac 0 pulse(0.9 0.91 1u 1n 1n 10u 20u)
rin in_s inp 1k
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

* LOOP BREAK
* C into the floating gate is only about ten times out's impedance near the crossover, so
* the loop gain is read by double injection
vinject inn out dc 0 ac 1
iinject 0 inn dc 0 ac 0

.control
set num_threads=1
ac dec 40 1e-3 1e9
let vx = v(inn)
let vy = v(out)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1e-3 1e9
let iy = -i(vinject)
wrdata loop.txt ac1.vx ac1.vy iy

* closed-loop response, for the lower corner
alter @iinject[acmag] = 0
alter @vin[acmag] = 1
ac dec 40 1e-3 1e9
let closed = v(out)
wrdata closed.txt closed

tran 2n 4u
meas tran before avg v(out) from=0.5u to=0.95u
meas tran peak max v(out) from=1u to=3u
meas tran after avg v(out) from=3.5u to=4u
let overshoot = 100 * (peak - after) / (after - before)
echo "buffer: 10 mV step overshoots by $&overshoot %"
.endc
.end
