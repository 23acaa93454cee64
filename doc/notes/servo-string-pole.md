# cedrel_pair: middle node of the servo string

The servo resistor was first two pfet_01v8 W=0.42 L=8 in series, gates at vbr.
The servo bench (`signoff sim signoff/cedrel.toml servo --corner tt`) read a phase margin of -2 degrees with C = 1 pF and 33 degrees with C = 2 pF.
An AC probe of the same run showed the string's middle node lagging rfb by 31 degrees at 3 kHz: about 7 fF of gate and junction capacitance on a node fed through half the string.
That pole scales with the string resistance exactly as the servo crossover does, so no bias current moves it away.
In the transient benches the unstable servo drove out to the lower rail and the trim readings went flat, which first looked like a trim fault.
The servo now uses one pfet_01v8 W=0.42 L=6 for the servo resistor and the same device for the gp pseudo-resistor, which gives 52 to 75 degrees over the five corners.
Longer single devices (L=12, L=16) were worse, because their own capacitance grows faster than their resistance at the same vbr.
