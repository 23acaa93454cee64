# cedrel_bias: pA replicas against junction leakage at 125 C

Each W=0.42 junction of the servo devices leaks 7 to 8 pA at 125 C, p+ and n+ within about 10 % of each other, against 1 to 2 pA of channel current per device.
With three pfets per gate at 0.7 pA each, the vbr replica needed 146 units on a 100 pA sink; the 10 % excess of their p+ drain leakage over the n+ dummies held vbr above vb at ss_hot and ff_hot, and the servo pfets were off (operating point of the bias block, `biasop2.py`, run outside the repository).
At 1.4 pA per pfet the balance node of the vbrn loop rose 22 mV above vb at ss_hot with vbrn at its lower limit, and the swing bench printed no figure at the hot corners because the mean had not settled.
Adding n+ dummies on vbr so that leakage raises the replica current at 125 C fixed the hot corners, but the servo bench's operating point then failed at ff_cold.
The bias keeps 2 pA per servo pfet (49 replica units on about 100 pA), which holds every replica at all five corners.
The cost is a servo resistor three times lower than before; the least servo margin is now 55.9 degrees at ss_cold (`signoff sim signoff/cedrel.toml servo --corner ss_cold`).

The replica's drains now sit on their own node, vbr_drain, with 56 n+ drains (MN6, MHD1 and 54 dummies) against the 49 p+ drains of MPR. That count matches the 10 % excess, so at gmin 1e-14 MPR carries the sink current within 4 % at every corner (operating point of the bias block). At 1e-13 the gmin across MPR's drains takes up to 10 % of it at ff_cold. The sink is now about 80 pA, or 1.6 pA per servo pfet; the servo margin note gives the reason.
