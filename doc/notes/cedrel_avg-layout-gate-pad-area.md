# cedrel_avg layout: metal1 area of the settle switch's spare gate pad

The first cut of the averager's layout failed Magic's full DRC with one met1.6 error (metal1 area under 0.083 um2).
MS1 is drawn at W=0.42 and L=0.15, so each gate pad that the generator draws is 0.29 um by 0.23 um, and the upper pad stays unconnected because settle is taken from the lower one.
The upper pad is now widened over the gate to about 0.64 um by 0.23 um, which clears the rule.
The check was signoff's DRC on a configuration of cedrel_avg alone, kept outside the repository.
