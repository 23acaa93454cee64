# Start-up with mismatch: output left at the lower rail

While settle holds both gates at vb the amplifier runs open loop, so any pair offset drives out to a rail.
With five mismatch samples at tt (`signoff sim signoff/cedrel.toml startup --corner tt --samples 5`), two samples were still at the lower rail at 800 us.
From the lower rail the servo pfet has gn as its source and a fixed gate, so it carries only its weak-inversion current, a few pA into 6.5 pF.
Tying gn to vss during settle, so that out would start from the upper rail where the pfet conducts hard, only moved the problem: gn overshot and out stuck at the lower rail in every sample.
We added an nfet_01v8 W=0.42 L=6 beside the servo pfet with its gate at vb, and the same device beside the gp pseudo-resistor for symmetry.
Near the operating point its gate-source voltage is about zero and it barely conducts; with out at the lower rail it pulls gn down hard.
The five samples now settle in 42 to 89 us, and the servo margin stays at 58 degrees or more over the five corners.
