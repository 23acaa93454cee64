# cedrel_avg: lag at 200 kHz at ss_hot

With MP1 at W=40 (about 17 to 18 uA), the lag from the input common mode to vf at 200 kHz read 5.4 to 5.5 deg at ss_hot, against 5 deg, for both driver types tried (AC, a scratch deck run outside the repository, schematic).
The load on vf is nearer 10.5 pF than 9.4 pF, and at 125 C the driver's gm/Id falls to 17.
MP1 is now ten 5 um fingers (about 21 uA), which reads 4.41 deg at ss_hot and 4.20 to 4.55 deg over ten mismatch samples there.

On the extracted core the same lag read 5.66 deg at ss_hot and 4.62 deg at ff_hot (3.29 to 4.19 deg at the other corners), because the drawn vf carries more than the schematic's estimate: the averager bench now prints the lag at 20 and 200 kHz (`signoff sim signoff/cedrel.toml averager --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core). A copy of that run's extracted netlist with four more 5 um fingers on MP1 (outside the repository) read 2.53 to 4.31 deg. MP1 is now ten 7 um fingers (about 29 uA), and MPT, drawn as MP1's eleventh finger, is 7 um too, so that MNG still carries one MN1 finger's current and the return amplifier's V0 still copies MN1's Vgs.
