# cedrel_avg: input level moved after settle

The own row function_level_move settles with both inputs at one end of the range (0.45 V or VDD - 0.45 V), moves them to the other end over 10 us after release and then measures rejection as the function row does.
At ff_hot a move down by 1.08 V read 59.6 dB (`signoff sim signoff/cedrel.toml function --corner ff_hot`, schematic); the other nine cases read 80 to 97 dB.
A probe of the same run showed why. The averager must lift vf by half the move, 0.54 V, but its pseudo-resistor's gate follows vf through the capacitive divider, so it conducts hard once vf leaves its rest and hands the feedback charge back within microseconds.
vf is then back at rest, the 2C capacitors no longer cancel the move, and both gates fall by about 0.26 V to 0.58 V. The tail node drops to 60 mV, the tail leaves saturation, and the pair converts the common mode.
The gates return only through their own pseudo-resistors, over milliseconds.
A move up is not affected, because the pseudo-resistor then stays in its high-resistance direction.
Copies of the ff_hot run with smaller downward moves from VDD - 0.45 V read 81.4 dB (0.3 V), 71.4 dB (0.5 V), 63.2 dB (0.7 V) and 60.5 dB (0.9 V).
With the core drawn and the bias block's later replicas, the full move down reads 42.1 dB at ff_hot (`signoff run signoff/cedrel.toml`, extracted core), and copies of that run read 89.4 dB (0.2 V), 83.5 dB (0.3 V), 75.2 dB (0.4 V) and 60.5 dB (0.5 V). The other four corners hold 66 dB for the full move in both directions. The crossing runs (`make crossings`) miss the same way at ff, 1.62 V, 125 C (57.6 dB) and at fs, 125 C (53.8 dB), where a copy with a 0.4 V fall reads 70.5 dB.
The averager's output range is the root cause: vf rests at 0.34 to 0.49 V so that the nfet trim switches pass it, and half of a full-range move does not fit around that level on either side.
Holding a full-range move needs vf near mid-supply with transmission-gate trim switches, or a smaller averager gain with larger 2C, both changes of the architecture.
We keep the row, list it in signoff/pending, and bound a downward move after settle to 0.4 V in the datasheet.
