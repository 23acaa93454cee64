Cedrel psrr: supply rejection at 20 kHz in open-loop use, from an AC run at the operating point
.include spice/cedrel.spice

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd} ac 0
ib vdd ibias 1u
.param settle_high=0
.include benches/pins.inc

* INPUTS
* Both inputs at their mean level through 1 kOhm; the differential run drives them in antiphase
vinp inp_s 0 dc {vdd / 2} ac 0.5
vinn inn_s 0 dc {vdd / 2} ac 0.5 180
rinp inp_s inp 1k
rinn inn_s inn 1k
xdut vdd 0 inp inn out ibias settle trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 cedrel
cl out 0 2p

* AC AT THE OPERATING POINT
* An AC run reads the rejection truthfully because the solve puts the floating gates and the
* servo where their pseudo-resistors hold them, and tools.operating_point voids a run whose solve
* fell back to a transient one. Tones read over whole periods after settle in a transient
* (psrr_tran.sp, a block bench run outside the repository) agreed within 0.5 dB at all five corners.
.control
set num_threads=1
save out
ac lin 1 20k 20k
let differential = mag(v(out))

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 20k 20k
let supply = mag(v(out))

let gain_db = db(ac1.differential)
let supply_db = db(supply)
let psrr = gain_db - supply_db
echo "psrr: differential gain $&gain_db dB, supply to out $&supply_db dB"
echo "psrr_db = $&psrr"
.endc
.end
