# Servo resistor: gates following the string's middle node

The second reading of the plan proposed two series pfets whose gates follow their middle node through a level shifter, so that conduction is the same in both directions.
It was tried in a scratch copy of the pair netlist: two pfet_01v8 W=0.42 L=3 from gn to rfb, an nfet_01v8 W=0.42 L=2 source follower from the middle node to the gates, and an nfet W=0.42 L=2 sink at vbn.
The servo bench (`signoff sim signoff/cedrel.toml servo` in that copy) gave a margin of 63 to 73 degrees at tt, ss_cold and ff_hot, but 13 degrees at ss_hot and a crossover of 21 Hz at ff_cold, because the follower's gate-source voltage does not track the pfet threshold.
The swing bench still read -152 to -325 mV of output shift: the middle node sits between two GOhm halves with a few fF on it, so at 20 kHz it does not follow the swing, and the gates stay put.
The change was not kept. A gate that follows out through a capacitor, with its DC level from a replica, would follow at 20 kHz.
