v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -420 0 0 {name=p3 lab=vf}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vfb}
T {feedback return, tied to vf above; its own pin so that a bench can open the loop} -380 -245 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=vb}
C {devices/ipin.sym} -400 -330 0 0 {name=p6 lab=vbr}
C {devices/ipin.sym} -400 -210 0 0 {name=p10 lab=settle}
C {devices/ipin.sym} -400 -180 0 0 {name=p11 lab=settle_b}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=vss}
T {INPUT AND FEEDBACK CAPACITORS} -200 -220 0 0 0.2 0.2 {}
T {Ca: one unit each (W=L=11, 0.25 pF), top plate on ga} -200 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=Ca1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l_Ca1_t lab=ga}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l_Ca1_b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -100 0 0 {name=Ca2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l_Ca2_t lab=ga}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l_Ca2_b lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Ca3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l_Ca3_t lab=ga}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l_Ca3_b lab=vss}
T {Cf = 4 Ca as four units, so the gain of -1/4 rests on unit matching} 100 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=Cf1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l_Cf1_t lab=ga}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l_Cf1_b lab=vfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Cf2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l_Cf2_t lab=ga}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l_Cf2_b lab=vfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Cf3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l_Cf3_t lab=ga}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l_Cf3_b lab=vfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=Cf4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l_Cf4_t lab=ga}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l_Cf4_b lab=vfb}
T {third input unit is tied to vss} -20 -30 0 0 0.2 0.2 {}
T {DRIVER AND LOAD} -200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MN1 W=30 L=3 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 70 0 1 {name=l_MN1_t lab=vf}
C {devices/lab_pin.sym} -220 100 0 0 {name=l_MN1_g lab=ga}
C {devices/lab_pin.sym} -180 130 0 1 {name=l_MN1_b2 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l_MN1_w lab=vss}
T {lvt at about 0.2 uA per square, so vf (its Vgs) stays 0.34 to 0.49 V.
W is kept small because its Cgd adds to Cf (under 1 % at W=30).
L=3 for a loop gain of about 130} -200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MP1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 270 0 1 {name=l_MP1_t lab=vdd}
C {devices/lab_pin.sym} -220 300 0 0 {name=l_MP1_g lab=vbp}
C {devices/lab_pin.sym} -180 330 0 1 {name=l_MP1_b2 lab=vf}
C {devices/lab_pin.sym} -180 300 0 1 {name=l_MP1_w lab=vdd}
T {W=1 at vbp gives about 2 uA (narrow-width gain on 1 uA per um),
enough for the 0.4 Vpp tone into 3 pF. More current needs a wider driver
for the same Vgs, and its Cgd costs gain accuracy} -200 350 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MNR1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l_MNR1_t lab=ga}
C {devices/lab_pin.sym} 80 100 0 0 {name=l_MNR1_g lab=gr}
C {devices/lab_pin.sym} 120 130 0 1 {name=l_MNR1_b2 lab=mid}
C {devices/lab_pin.sym} 120 100 0 1 {name=l_MNR1_w lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 250 0 0 {name=MNR2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 220 0 1 {name=l_MNR2_t lab=mid}
C {devices/lab_pin.sym} 80 250 0 0 {name=l_MNR2_g lab=gr}
C {devices/lab_pin.sym} 120 280 0 1 {name=l_MNR2_b2 lab=vfb}
C {devices/lab_pin.sym} 120 250 0 1 {name=l_MNR2_w lab=vss}
T {two devices in series, ga to mid to vf, with gr one replica Vgs above mid.
Whichever end lies below mid is the source of a device at the replica's own
bias, so the pair carries at most about twice the replica current in either
direction. A single device with its gate near vf conducted hard once vf rose
by 0.54 V after a level move and gave the feedback charge back within us.
Minimum size, because only nfet junctions may touch ga and MNR1's Cgd adds to Cf} 160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=MNQ W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 370 0 1 {name=l_MNQ_t lab=gr}
C {devices/lab_pin.sym} 80 400 0 0 {name=l_MNQ_g lab=gr}
C {devices/lab_pin.sym} 120 430 0 1 {name=l_MNQ_b2 lab=mid}
C {devices/lab_pin.sym} 120 400 0 1 {name=l_MNQ_w lab=vss}
T {replica diode: same device as MNR1 and MNR2, with its source on mid,
so its Vgs follows mid's level and body effect alike} 160 390 0 0 0.2 0.2 {}
T {REPLICA CURRENT} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 100 0 0 {name=MPQ1 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l_MPQ1_t lab=vb}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MPQ1_g lab=vbr}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l_MPQ1_b2 lab=gr}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l_MPQ1_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 250 0 0 {name=MPQ2 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l_MPQ2_t lab=vb}
C {devices/lab_pin.sym} 980 250 0 0 {name=l_MPQ2_g lab=vbr}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l_MPQ2_b2 lab=gr}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l_MPQ2_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=MPQ3 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_MPQ3_t lab=vb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MPQ3_g lab=vbr}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_MPQ3_b2 lab=gr}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_MPQ3_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 550 0 0 {name=MPQ4 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l_MPQ4_t lab=vb}
C {devices/lab_pin.sym} 980 550 0 0 {name=l_MPQ4_g lab=vbr}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l_MPQ4_b2 lab=gr}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l_MPQ4_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 700 0 0 {name=MPQ5 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l_MPQ5_t lab=vb}
C {devices/lab_pin.sym} 980 700 0 0 {name=l_MPQ5_g lab=vbr}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l_MPQ5_b2 lab=gr}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l_MPQ5_w lab=vdd}
T {five copies of the gp pseudo-resistor's device at vbr, each about 1.5 pA
at every corner. At 125 C each drain also leaks about 8 pA into gr, while
mid and ga lose about 7 pA for each n+ junction on them. Five keep MNQ near
35 pA at 125 C, so the pair still feeds ga's leakage; with two, the
operating point at ff_hot and ss_hot had vf at vdd and ga at 0.1 V} 1060 90 0 0 0.2 0.2 {}
T {GATE DIVIDER} 100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=Cg1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l_Cg1_t lab=gr}
C {devices/lab_pin.sym} 100 930 0 0 {name=l_Cg1_b lab=vfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=Cg2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l_Cg2_t lab=gr}
C {devices/lab_pin.sym} 200 930 0 0 {name=l_Cg2_b lab=vss}
T {gr follows 0.54 of vf's swing, about n/2, so the pair conducts alike on
both half waves and a 0.8 Vpp tone does not pump ga. Without the divider
the tone moved vf's mean up by 21 mV (tt) to 61 mV (ff_hot) within 3 ms} 260 890 0 0 0.2 0.2 {}
T {GATE TIE} 100 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MS2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_MS2_t lab=gr}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l_MS2_g lab=settle}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l_MS2_b2 lab=vfb}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l_MS2_w lab=vss}
T {while settle is high gr sits at vf, below its level, and MPQ lifts it
after release (140 us at 125 C, a few ms at -40 C) while ga holds the level
that MS1 left. A gr lifted above its level instead took about 1 ms to come
down through MNQ and let the pair lose the charge of a level move.
L=1 keeps the off-state leakage into gr small at 125 C} 160 1090 0 0 0.2 0.2 {}
T {SETTLE SWITCH} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l_MS1_t lab=vfb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MS1_g lab=settle}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_MS1_b2 lab=ga}
C {devices/lab_pin.sym} 420 100 0 1 {name=l_MS1_w lab=vss}
T {nfet alone: ga rests near vf (0.34 to 0.49 V), where a pfet never turns on} 400 150 0 0 0.2 0.2 {}
T {WIRE LOADS} 700 40 0 0 0.2 0.2 {}
