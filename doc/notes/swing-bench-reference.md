# Swing bench: reference taken before the output has settled

The swing bench takes out's own mean over two periods just before the tone as its reference, and prints no figure unless out is flat to 1 mV there.
While the settle switches tie gn to vb, the output leaves settle at whatever level the open-loop amplifier reached, and the buffer's input capacitor holds it there.
The servo then pulls it back with a time constant of tens of milliseconds, slower than 1 mV per 100 us, so the window looks flat while out is still 8 to 17 mV from its operating point (60 mV at ff_cold).
With the balanced servo, `signoff sim signoff/cedrel.toml swing` read 19.4 (tt), 25.8 (ss_cold), -3.1 (ss_hot) and -25.6 mV (ff_hot), and printed no figure at ff_cold, where out still moved 3.9 mV in the window.
In a scratch copy with the gn settle switch returned to out instead of vb (deck `b_swing.sp_settle_*.sp`, run outside the repository), out rested within 0.6 mV of vb and the same bench read 11.7, 13.4, -4.2, 19.7 and -8.9 mV.
The row therefore depends on the settle switches that tie gn to out, which the start-up plan already requires.
