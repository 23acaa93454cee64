# cedrel_avg: gain error of the 21 uA driver

With equal capacitor units, the lvt driver at 21 uA gave a gain error of -3.8 % (ss_hot) to -4.5 % (ff_cold) at 20 kHz from the input common mode to vf (AC, a scratch deck run outside the repository, schematic, all five corners).
Two terms add. The stage's gain is only about 75, because the lvt device's output resistance at 21 uA is near 0.2 MOhm, and with a feedback factor near 0.5 that costs 2.7 %. MN1's overlap capacitance, about 14 fF, adds to Cf and costs another 1.4 %.
A cascode was not tried, because vf reaches 0.2 V at the bottom of the range and two devices would not both stay saturated there. In a sweep of the devices alone, a self-cascode (a second lvt device of twice the width and half the length above MN1) lifted the gain about threefold, but it doubled the overlap capacitance and raised the gate level by 25 mV.
Each Ca is now 11.25 um square against Cf's 11 um units, 4.5 % above a quarter of Cf. The error at 20 kHz is -0.13 % to +0.46 % at rest, and -1.1 % (ss_cold) to -3.3 % (ff_hot) at the bottom end of the range, where the driver's output resistance falls.
