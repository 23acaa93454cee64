# Averager layout: the replica pfets and the settle line

When the averager was redrawn with its series pseudo-resistor, the first cut placed the five replica pfets (MPQ1 to MPQ5) 0.34 um apart in their rows. Magic and KLayout both reported nwell.2a (well spacing under 1.27 um) and Magic hvi.5 between neighbours (`signoff run` on a scratch configuration of cedrel_avg alone, DRC and LVS only). The wells are all at vdd, but each generated device draws its own. The devices now sit on a 4 um pitch, which clears both rules.

The first route from MS2's gate to the settle line ran on metal2 down the right edge and crossed the vb and vbr lines to the edge pins, so LVS of the cell reported vb, vbr and settle shorted (same configuration). That segment now runs on metal3, and the cell then matched. The core (`signoff run signoff/cedrel_core.toml`) passes DRC, LVS and its ratio row with the redrawn cell.
