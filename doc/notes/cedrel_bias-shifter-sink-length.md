# cedrel_bias: the vb shifter sink at another length than its diode

With the chain holding its current at every corner, vb moves by +23 mV at ss_cold and -18 mV at ff_hot against its earlier levels (schematic), because MR carries the difference of MP3 and MN3 and MN3 at L=2 loses 7 % at ss_cold, where vbshift sits at 0.21 V.
MN3 was tried at L=4 (W=52) to lower its output conductance while MN2 stays at L=2. vb then read 0.88 V at tt, 0.92 V at ss_cold, 0.95 V at ss_hot, 0.83 V at ff_cold and 0.86 V at ff_hot (operating point of `signoff sim signoff/cedrel.toml supply --schematic` at each corner), since the threshold of an L=4 device and that of the L=2 diode part with temperature.
Two L=2 halves in series (W=64 each) kept the threshold but not the ratio, which still fell 5 % from ff_hot to ss_cold.
MN3 is therefore a plain copy of MN2 again, and the shift of vb at the extreme corners stays. vbr and vbrn follow vb, so the pseudo-resistors see their former bias within 4 mV.
