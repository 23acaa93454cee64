# cedrel_avg: lag at 200 kHz at ss_hot

With MP1 at W=40 (about 17 to 18 uA), the lag from the input common mode to vf at 200 kHz read 5.4 to 5.5 deg at ss_hot, against 5 deg, for both driver types tried (AC, a scratch deck run outside the repository, schematic).
The load on vf is nearer 10.5 pF than 9.4 pF, and at 125 C the driver's gm/Id falls to 17.
MP1 is now ten 5 um fingers (about 21 uA), which reads 4.41 deg at ss_hot and 4.20 to 4.55 deg over ten mismatch samples there.
