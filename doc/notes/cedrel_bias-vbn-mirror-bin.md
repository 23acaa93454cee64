# cedrel_bias: vbn diode in another bin than its loads

With a W=4 L=1 vbn diode the bench loads (W=40 nf=4 and W=100 nf=10, 10 um fingers) sank 48.9 uA and 122 uA instead of 40 uA and 100 uA at tt (`/tmp/cedrel_runs/bias/op_tt.spice`).
The 4 um diode and the 10 um load fingers sit in different model bins, and the threshold difference between them gave a 22 % mirror error.
The vbn and vbp diodes are now W=8 L=1 (8 uA each), which is in the same bin as the loads, and the loads read 40.9 uA, 102.2 uA and 39.4 uA.
MN1 is built from eight units of the ibias diode MN0, so the first ratio does not depend on the bins either.
