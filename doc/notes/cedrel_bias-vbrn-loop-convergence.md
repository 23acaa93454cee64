# cedrel_bias: the vbrn loop stalls the DC solve at ff_cold

`signoff sim signoff/cedrel.toml levels --corner ff_cold` (schematic) needed source stepping for the solve at gmin 1e-13, and the solve at 1e-14 fell back to a transient operating point with vbr at 0.74 V instead of 63 mV. The start-up bench at ff_cold was voided the same way in all six runs, nominal and five samples.

The vbr replica was at the edge of compliance there, since its 100 pA sink MN6 sat in triode at vbr = 65 mV and carried 91 pA. That was not the cause. In scratch copies of the macro netlist (`opvar.py` and `opnet.py`, block benches run outside the repository), vbr from an ideal source still fell back, while an ideal source on vbrn alone let both solves finish by source stepping.

The vbrn loop held its balance node between two pA exponentials, the source of MNB above and the sources of MPB below, inside an amplifier with a gain of about 160. The bias block alone needed gmin stepping at 6 of 11 points of a supply sweep from 90 to 100 % at ff_cold, and at none once the loop was removed (`ramp3.py`). An ideal amplifier with a gain of 20 or 200 in place of MA1 to MA5 still fell back in the macro, so the balance node rather than the gain is the trouble.

vbrn now comes from an nfet diode string without a loop. MNV is ten nfet_01v8_lvt W=0.42 L=2 with their sources at vb, fed from the sink chain through a 10:1 pfet mirror, so that each unit carries the current of three MPR units. An L=2 unit at twice the current reproduces the Vgs of the L=4 servo nfet within 2 mV at all five corners (`lscale.py`). The MPR drains moved off the vbr line onto their own node, vbr_drain, which a unity buffer with a 10:1 input pair holds 0.1 to 0.3 V above vbr, so MN6 stays saturated at ff_cold.

The levels bench now converges at all five corners at both gmin values, and the largest move is 2.6 mV (ff_cold). Every bench still needs source stepping at ff_cold, but none falls back.

That last step is not in the bias block. With ideal bias sources, the core and stage 2 still need gmin or source stepping at ff_cold. In a scratch copy, the core alone solved directly once the averager's precharge pair (MPP1, MPP2) was taken out, because the node between those two off pfets sits at about 2e11 Ohm. The averager is left as it is.
