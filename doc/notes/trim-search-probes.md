# Trim search: probe codes beyond the linear range

The search first probed codes -32 and +32 with the full 0.8 Vpp tone.
At ss_cold, sample 5, the output's common-mode swing at those codes reached about 0.4 V, the servo resistor rectified it and the readings were compressed, so the null estimate landed five codes off and the search gave up (`signoff run signoff/cedrel.toml`, cmrr).
The residue is linear in the code only while out stays linear.
The search now uses an 80 mVpp tone and probes at -16 and +16; CMRR before and after trim is still measured with the 0.8 Vpp tone.
The ten ss_cold samples then trim to 79 to 90 dB.
