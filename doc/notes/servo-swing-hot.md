# Servo resistor: output mean at the hot corners

With the balanced servo and the vbrn loop, the swing bench read -25.3 mV at ss_hot and -19.4 mV at ff_hot (`signoff sim signoff/cedrel.toml swing`, schematic), against a limit of 20 mV.
At 125 C both the gates and the loop's balance node carried net junction current: about 10 pA on each gate and 2.4 pA on the balance node. The gates therefore sat 40 mV off vb, with the servo resistor's terminals no longer at Vds = 0, and vbrn was set for a node that does not look like a gate.
Two changes came together. The gates' junction leakage is now balanced by the resized dummies M14 and M15. vbrn is set from the sink current, whose replica node is balanced for leakage as well, rather than from the loop.
The bench now reads 0.7 (tt), 5.7 (ss_cold), -7.8 (ss_hot), 12.4 (ff_cold) and -9.2 mV (ff_hot). The share of each change was not separated. ff_cold, at 12.4 mV, has the least margin.
