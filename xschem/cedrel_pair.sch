v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=vf}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=gp}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=gn}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=out1}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=vb}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=vbr}
C {devices/ipin.sym} -600 -345 0 0 {name=p15 lab=vbrn}
C {devices/ipin.sym} -600 -330 0 0 {name=p10 lab=rfb}
C {devices/ipin.sym} -600 -270 0 0 {name=p12 lab=settle_b}
C {devices/iopin.sym} -600 -240 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -600 -210 0 0 {name=p14 lab=vss}
T {INPUT CAPACITORS} -200 -700 0 0 0.3 0.3 {}
T {1 pF units of 22.2 x 22.2 um, the largest square the kit's MIM generator draws; C is two units and 2C four, so C:2C matches by unit} -200 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -600 0 0 {name=CP1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -630 0 0 {name=lc1 lab=gp}
C {devices/lab_pin.sym} -200 -570 0 0 {name=lc2 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -480 0 0 {name=CP2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -510 0 0 {name=lc3 lab=gp}
C {devices/lab_pin.sym} -200 -450 0 0 {name=lc4 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -600 0 0 {name=CN1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -630 0 0 {name=lc5 lab=gn}
C {devices/lab_pin.sym} -60 -570 0 0 {name=lc6 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -480 0 0 {name=CN2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -510 0 0 {name=lc7 lab=gn}
C {devices/lab_pin.sym} -60 -450 0 0 {name=lc8 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -600 0 0 {name=CPF1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -630 0 0 {name=lc9 lab=gp}
C {devices/lab_pin.sym} 80 -570 0 0 {name=lc10 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -480 0 0 {name=CPF2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -510 0 0 {name=lc11 lab=gp}
C {devices/lab_pin.sym} 80 -450 0 0 {name=lc12 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -360 0 0 {name=CPF3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -390 0 0 {name=lc13 lab=gp}
C {devices/lab_pin.sym} 80 -330 0 0 {name=lc14 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -240 0 0 {name=CPF4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -270 0 0 {name=lc15 lab=gp}
C {devices/lab_pin.sym} 80 -210 0 0 {name=lc16 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -600 0 0 {name=CNF1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=lc17 lab=gn}
C {devices/lab_pin.sym} 220 -570 0 0 {name=lc18 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -480 0 0 {name=CNF2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -510 0 0 {name=lc19 lab=gn}
C {devices/lab_pin.sym} 220 -450 0 0 {name=lc20 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -360 0 0 {name=CNF3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 0 {name=lc21 lab=gn}
C {devices/lab_pin.sym} 220 -330 0 0 {name=lc22 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -240 0 0 {name=CNF4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=lc23 lab=gn}
C {devices/lab_pin.sym} 220 -210 0 0 {name=lc24 lab=vf}
T {PAIR, MIRROR AND TAIL} -200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -60 0 0 {name=M3 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l18 lab=dn}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l20 lab=vdd}
T {mirror diode at 1 uA per um like stage 2, lvt for headroom at 1.62 V} -140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=M4 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l23 lab=out1}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l24 lab=vdd}
T {mirror output, same as M3} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=M1 W=100 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 50 0 1 {name=l25 lab=out1}
C {devices/lab_pin.sym} -220 80 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} -180 110 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} -180 80 0 1 {name=l28 lab=vss}
T {gp device, 40 uA; 200 um2 of gate holds flicker noise at 100 kHz inside the noise budget} -140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M2 W=100 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 50 0 1 {name=l29 lab=dn}
C {devices/lab_pin.sym} 180 80 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 220 110 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 220 80 0 1 {name=l32 lab=vss}
T {gn device, same as M1} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M5 W=320 L=2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {tail, 80 uA by the vbn contract, for gm and GBW; 8 um fingers at L=2 like the vbn diode in the bias block, for 0.7 % of current mismatch} 60 210 0 0 0.2 0.2 {}
T {GATE BIAS AND SERVO RESISTOR} -200 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 420 0 0 {name=M6 W=0.42 L=0.7 nf=1 mult=3 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 390 0 1 {name=l37 lab=gp}
C {devices/lab_pin.sym} -220 420 0 0 {name=l38 lab=vbr}
C {devices/lab_pin.sym} -180 450 0 1 {name=l39 lab=vb}
C {devices/lab_pin.sym} -180 420 0 1 {name=l40 lab=vdd}
T {pfet half of the gp pseudo-resistor to vb, three in parallel at 2 pA each from vbr; short and parallel so that their strong-inversion branch keeps up with M7 at the peaks of a 0.8 Vpp swing} -140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 420 0 0 {name=M8 W=0.42 L=0.7 nf=1 mult=3 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 390 0 1 {name=l45 lab=gn}
C {devices/lab_pin.sym} 180 420 0 0 {name=l46 lab=vbr}
C {devices/lab_pin.sym} 220 450 0 1 {name=l47 lab=rfb}
C {devices/lab_pin.sym} 220 420 0 1 {name=l48 lab=vdd}
T {pfet half of the servo resistor gn to rfb, the same as M6; single devices, since the middle node of a string adds a pole near the servo crossover} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 540 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 510 0 1 {name=l41 lab=gp}
C {devices/lab_pin.sym} -220 540 0 0 {name=l42 lab=vbrn}
C {devices/lab_pin.sym} -180 570 0 1 {name=l43 lab=vb}
C {devices/lab_pin.sym} -180 540 0 1 {name=l44 lab=vss}
T {nfet half of the gp pseudo-resistor, the same as M9, so both gates see the same leakage and noise} -140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 540 0 0 {name=M9 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 510 0 1 {name=l49 lab=gn}
C {devices/lab_pin.sym} 180 540 0 0 {name=l50 lab=vbrn}
C {devices/lab_pin.sym} 220 570 0 1 {name=l51 lab=rfb}
C {devices/lab_pin.sym} 220 540 0 1 {name=l52 lab=vss}
T {nfet half of the servo resistor; vbrn sets its weak-inversion current equal to M8's, so the pair conducts alike for out above and below gn. L=4 at most: the kit's charge model couples a longer device's drain into its source at Vds near zero, which feeds out into gn} 260 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 620 0 0 {name=M14 W=1.34 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 590 0 1 {name=l69 lab=gp}
C {devices/lab_pin.sym} -220 620 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} -180 650 0 1 {name=l71 lab=vb}
C {devices/lab_pin.sym} -180 620 0 1 {name=l72 lab=vss}
T {junction dummy, off, source at vb. W=1.34 sizes its n+ drain so that with M7 it leaks what the three p+ drains of M6 leak at 125 C (24.5 pA), and gp takes no net junction current} -140 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 620 0 0 {name=M15 W=1.34 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 590 0 1 {name=l73 lab=gn}
C {devices/lab_pin.sym} 180 620 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 220 650 0 1 {name=l75 lab=vb}
C {devices/lab_pin.sym} 220 620 0 1 {name=l76 lab=vss}
T {junction dummy for gn, the same as M14} 260 610 0 0 0.2 0.2 {}
T {SETTLE SWITCHES} -200 660 0 0 0.3 0.3 {}
T {Each switch is a T: the gate-side pfet keeps its well at vb, the outer pfet has its well at vdd, and the middle node is held at vb while settle is low.
out swings 0.4 V above vb in the buffer, and a p+ junction at out in a well at vb would then pass tenths of a uA at 125 C, part of it into gn as a lateral pnp} -200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 860 0 0 {name=M11 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 830 0 1 {name=l101 lab=tp}
C {devices/lab_pin.sym} -620 860 0 0 {name=l102 lab=settle_b}
C {devices/lab_pin.sym} -580 890 0 1 {name=l103 lab=gp}
C {devices/lab_pin.sym} -580 860 0 1 {name=l104 lab=vb}
T {gp side, well at vb, gp on the drain for the smaller junction; 40 um as before} -540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 1000 0 0 {name=M16 W=80 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 970 0 1 {name=l105 lab=tp}
C {devices/lab_pin.sym} -620 1000 0 0 {name=l106 lab=settle_b}
C {devices/lab_pin.sym} -580 1030 0 1 {name=l107 lab=vb}
C {devices/lab_pin.sym} -580 1000 0 1 {name=l108 lab=vdd}
T {outer half, well at vdd, the same device as M17; 80 um offsets its body effect} -540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 1140 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 1110 0 1 {name=l109 lab=tp}
C {devices/lab_pin.sym} -620 1140 0 0 {name=l110 lab=settle_b}
C {devices/lab_pin.sym} -580 1170 0 1 {name=l111 lab=vb}
C {devices/lab_pin.sym} -580 1140 0 1 {name=l112 lab=vss}
T {holds the middle node at vb while settle is low} -540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 860 0 0 {name=M13 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 830 0 1 {name=l113 lab=tn}
C {devices/lab_pin.sym} 580 860 0 0 {name=l114 lab=settle_b}
C {devices/lab_pin.sym} 620 890 0 1 {name=l115 lab=gn}
C {devices/lab_pin.sym} 620 860 0 1 {name=l116 lab=vb}
T {gn side, the same device as M11 so that their injected charges cancel; gn on the drain} 660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=M17 W=80 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 1 {name=l117 lab=tn}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l118 lab=settle_b}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l119 lab=rfb}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l120 lab=vdd}
T {outer half at out; with its well at vdd its junction at out never conducts} 660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1140 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l121 lab=tn}
C {devices/lab_pin.sym} 580 1140 0 0 {name=l122 lab=settle_b}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l123 lab=vb}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l124 lab=vss}
T {holds the middle node at vb while settle is low, and takes the outer well's leakage} 660 1130 0 0 0.2 0.2 {}
