# Start-up in the buffer: input capacitor charged to the rail

With out tied to inn, the start-up bench with five mismatch samples at tt (`signoff sim signoff/cedrel.toml startup --corner tt --samples 5`, figure buffer_settle_us) read 800 us in four samples, with out still drifting at the end of the run.
While settle held gn at vb the amplifier ran open loop and its offset sent out to a rail, so the input capacitor between out and gn stored the rail voltage.
In the buffer that charge can only leave through the servo resistor, with a time constant R·C of several milliseconds, whatever the amplifier does.
One try turned stage 2 off and held out at vb through a transmission gate while settle is high. The buffer samples then settled in 10 to 20 us.
In open-loop use, though, out then left vb after release and reached the lower rail in every corner, because nothing held it, and the nominal start-up row failed without the nfet of the start-up note.
Both changes were withdrawn together, and the row stays open in signoff/pending.

With the settle follower the input capacitor stores out at its own operating point, so nothing is left for the servo to discharge. With five samples at tt, ss_cold and ff_hot the buffer copy stays within 10 mV of its operating point from 10 us on (`signoff sim signoff/cedrel.toml startup`, schematic).
