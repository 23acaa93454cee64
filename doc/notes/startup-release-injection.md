# Start-up: charge injected when settle falls

With the follower switches in place and the settle capacitor of cedrel_stage2 switched directly by settle and settle_b, the start-up bench read 655 us open loop at tt (`signoff sim signoff/cedrel.toml startup --corner tt`, schematic). Out fell to the lower rail at release and took 600 us to come back.
A 1 ns transient around the release (`fine.sp`, a copy of the start-up deck run outside the repository) showed gn 0.6 mV above gp afterwards, which A0 turns into a railed output.

- Holding the stage 2 switches static removed 0.44 mV of it. Their charge into out1 moved out while the gn switch was still opening. Two inverters from settle_b, the first with its threshold skewed high, now release the settle capacitor after the gate switches have opened.
- The rest came from the gate switches. gp's far side is vb and gn's is out inside the follower loop, and with a 2 ns settle_b edge their shares of the channel charge differed. Resizing the nfet half of the first transmission gate moved the difference from -0.5 to +1.7 mV at tt, so no size cancels it over corners.
- A slow settle_b edge lets the channel charge drain to vb and out while the switch still conducts. The pull-up of the settle_b inverter is now starved by a pfet on vbp (W=0.5 L=4), and settle_b rises over about 0.6 us.

With the pfet-only switches of the leakage note, the gates now step by -1.4 to +1.4 mV together and by 0.04 to 0.10 mV apart at the five corners, and the buffer's output moves by 2 to 4 mV (`fine.sp`). Out is back within 10 mV of its operating point after 10 to 53 us, open loop and in the buffer, with mismatch too (`signoff sim signoff/cedrel.toml startup`).
