# cedrel_avg: settle released at the tone's trough

When settle falls while the 0.8 Vpp tone is at its trough, ga keeps the charge of the trough, so vf swings between its rest level and 0.4 V below it (`/tmp/cedrel_runs/avg/tran_startup_tt.cir` and `tran_startup_ss_cold.cir`).
At tt the mean of vf over the last period before 1 ms is 0.238 V against a settled 0.424 V, and vf reaches 0.056 V, where the driver is in triode. At ss_cold it is 0.297 V against 0.492 V.
The offset recovers by under 4 mV per ms at tt and does not recover at ss_cold, so the claim that vf stays off centre for a long time holds, although the mean is off by 0.19 V rather than 0.4 V.
The block cannot fix this because the pseudo-resistor must stay slow for the 20 kHz gain. The release of settle has to happen with no tone present, or the system has to accept the offset.
