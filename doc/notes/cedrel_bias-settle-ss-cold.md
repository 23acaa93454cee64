# cedrel_bias: slow settle charging at ss_cold

In the settle bench (3 pF from 0 V through a 0.42/0.15 transmission gate, `/tmp/cedrel_runs/bias/op_ss_cold.spice`) the node reaches vb within 1 mV after 4.8 us at ss_cold, against 1.0 us at tt.
vb is 1.035 V at ss_cold with vdd at 1.62 V, so the nfet of the gate is almost off near the end and the pfet has only about 1 V of Vsg at its cold threshold.
The vb follower is not the limit: vb dips by only 9 mV during the charge.
A wider settle switch, or a settle phase longer than 5 us, is needed at ss_cold. The switches belong to the blocks that use them, so this block leaves them unchanged.
