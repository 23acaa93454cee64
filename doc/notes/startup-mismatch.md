# Start-up with mismatch: output left at the lower rail

While settle holds both gates at vb the amplifier runs open loop, so any pair offset drives out to a rail.
With five mismatch samples at tt (`signoff sim signoff/cedrel.toml startup --corner tt --samples 5`), two samples were still at the lower rail at 800 us.
From the lower rail the servo pfet has gn as its source and a fixed gate, so it carries only its weak-inversion current, a few pA into 6.5 pF.
Tying gn to vss during settle, so that out would start from the upper rail where the pfet conducts hard, only moved the problem: gn overshot and out stuck at the lower rail in every sample.
An nfet_01v8 W=0.42 L=6 beside the servo pfet, gate at vb, then let all five samples settle in 42 to 89 us, since it pulls gn down hard while out is low.
The full sign-off run showed its cost: at ff_cold one cmrr sample oscillated rail to rail at about 1.3 MHz after settle, the nfet and the pfet taking turns to throw gn past its balance point, and the DC solves at ff_cold failed more often.
A longer nfet (L=20) did not settle either. The nfet was withdrawn, and the row stays open in signoff/pending.
A servo whose current is limited to some tens of nA in both directions would recover in microseconds without overshoot; that is the next candidate.
The balanced servo, an nfet set by a replica loop beside a group of three pfets, now brings all five samples back in 28 to 47 us at tt and in at most 49 us at every corner (`signoff sim signoff/cedrel.toml startup` at each corner).
