# Servo resistor: a balancing nfet, tried and withdrawn

To stop the servo pfet from rectifying a large swing, an nfet_01v8 W=0.42 L=6 was placed beside each gate resistor with its gate at a new bias vbrn.
With an ideal vbrn of 1.2 V at tt, in a scratch copy of the netlists, the swing bench (`signoff sim signoff/cedrel.toml swing --corner tt`) read +9 mV of output shift instead of -211 mV, and the servo margin stayed at 91 degrees, so the idea holds.
The vbrn replica (an nfet diode stack fed with the 150 pA of the vbr replica) did not: at ff_hot the replica's drain leakage pulled vbrn 0.1 V below vb, the nfet stayed off, and the shift was still -336 mV.
At tt the 400-unit replica that balanced the shift needed milliseconds to charge, so the 2 ms swing run read a state still on its way.
The change was withdrawn, and the case stays open in signoff/pending. A replica at nA current with a scaled device, or a gate that follows out capacitively, are the next candidates.
