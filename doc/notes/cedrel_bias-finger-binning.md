# cedrel_bias: split fingers outside their bin

The first netlist drew the 4 to 6 um mirror devices with two fingers (for example MP4 W=6 nf=2 L=1 and MN2 W=4 nf=2 L=1).
The operating point in `/tmp/cedrel_runs/bias/op_tt.spice` stopped at tt in BSIM4 parameter checking, with a negative Vsat on the pfet and a negative Dsub on the nfet.
The kit picks the bin from the total W but evaluates it at W/nf, so a 2 or 3 um finger inside the 3 to 7 um bin gives nonphysical parameters.
Every device of this block up to 8 um now has one finger, and MPF is built as six units of MPD with mult instead of a wide multi-finger device.
