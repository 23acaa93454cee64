Cedrel buffer: unity-gain buffer closed through the input capacitor into 2 pF
.include spice/cedrel_core.spice
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc

* CLOSED LOOP, for the lower corner
vin in_s 0 dc 0.9 ac 1
rin in_s inp 1k
xclosed vdd 0 inp outc outc ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
clc outc 0 2p

* LOOP OPENED AT inn BY A SERIES SOURCE, for GBW and phase margin
* inn is a 1 pF capacitor into a floating gate, far above the output's impedance, so one
* voltage injection reads the loop gain
vhold hold_s 0 0.9
rhold hold_s inpo 1k
vinject inno outo dc 0 ac 1
xopen vdd 0 inpo inno outo ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
clo outo 0 2p

.control
set num_threads=1
ac dec 40 1e-4 1e9
let loop = -v(outo) / v(inno)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* cph may start a turn away; refer it to the low-frequency phase
let turns = floor(loop_deg[0] / 360 + 0.5)
let loop_deg = loop_deg - 360 * turns
meas ac gbw when loop_db=0 fall=last
meas ac phase find loop_deg at=gbw
let gbw_mhz = gbw / 1e6
let pm = 180 + phase
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm"
let closed_db = vdb(outc)
meas ac mid find closed_db at=100e3
let corner_level = mid - 3
* Lower corner: one sweep step above the highest frequency under 1 kHz where the response is
* 3 dB down, so the figure bounds it from above. When no point is that low the corner lies
* below the sweep, and its first frequency is printed
let depth = corner_level - closed_db
let down = (depth + abs(depth)) / 2
let below = down / (down + 1e-30)
let band = floor(1e3 / real(frequency))
let inband = band / (band + 1e-30)
let flow = vecmax(real(frequency) * below * inband) * 10^(1/40)
let lowest = real(frequency[0])
if flow < lowest
  let flow = lowest
end
echo "f_low_hz = $&flow"
wrdata buffer_curves.txt loop_db loop_deg closed_db
.endc
.end
