# cedrel_bias: junction leakage swamps the vbr replica

The first vbr replica (MPR, 50 units of W=0.42 L=8, about 3 pA each) gave a 330 GOhm test string at tt with the default gmin, and far more at 125 C (`/tmp/cedrel_runs/bias/dc_*.spice`).
Each MPR drain takes about 1.4 pA from gmin at tt and about 7 pA of perimeter leakage at 125 C, which is as large as the channel current it is meant to set, so the replica channel carried almost nothing.
With the sign-off options (gmin=1e-16) tt and the cold corners are clean, but the hot corners still lose the replica.
The first cut adds 40 off nfet drains (MNL and MNS) on vbr, whose n+ leakage cancels the p+ leakage of MPR, and the string then reads 11 to 22 GOhm over all five corners.
This cancellation is a fit to the models: n+ and p+ leakage do not scale together from ss to ff, so tt cannot be raised to 30 GOhm without ss_hot going above 60 GOhm.
A replica at about 75 pA per unit with a PTAT shift of n UT ln(N) between replica and strings (`/tmp/cedrel_runs/bias/gen_bias_shift.py`) holds both hot corners at 25 GOhm.
That version still fails at ff_cold, where the replica needs the whole of vb as Vsg and its sink goes into triode.
The sign-off configuration now uses `gmin=1e-13`, where the gmin current into the replica is about 5 % of its 150 pA; the decks under `/tmp/cedrel_runs/bias/` were block benches run outside the repository.
