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
T {INPUT AND FEEDBACK CAPACITORS} -200 -220 0 0 0.3 0.3 {}
T {Cf is four units of 11 x 11 um. Each Ca is 11.25 x 11.25 um, 4.5 % above a quarter of Cf, which offsets the loop's finite gain
and MN1's overlap capacitance, so the closed-loop gain is -1/4 at rest within 0.5 % at every corner} -200 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=Ca1 model=cap_mim_m3_1 W=11.25 L=11.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l_Ca1_t lab=ga}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l_Ca1_b lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -100 0 0 {name=Ca2 model=cap_mim_m3_1 W=11.25 L=11.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l_Ca2_t lab=ga}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l_Ca2_b lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Ca3 model=cap_mim_m3_1 W=11.25 L=11.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l_Ca3_t lab=ga}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l_Ca3_b lab=vss}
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
T {DRIVER AND LOAD} -200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MN1 W=60 L=1 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 70 0 1 {name=l_MN1_t lab=vf}
C {devices/lab_pin.sym} -220 100 0 0 {name=l_MN1_g lab=ga}
C {devices/lab_pin.sym} -180 130 0 1 {name=l_MN1_b2 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l_MN1_w lab=vss}
T {20 fingers of 3 um at about 29 uA: closed-loop pole 2.6 to 4.5 MHz into about 10 pF (extracted), under 5 degrees of lag at 200 kHz.
lvt, because with nfet_01v8 ga rose to 0.65 V at ss_cold and gr reached vb, which starves MPQ} -140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MP1 W=70 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 270 0 1 {name=l_MP1_t lab=vdd}
C {devices/lab_pin.sym} -220 300 0 0 {name=l_MP1_g lab=vbp}
C {devices/lab_pin.sym} -180 330 0 1 {name=l_MP1_b2 lab=vf}
C {devices/lab_pin.sym} -180 300 0 1 {name=l_MP1_w lab=vdd}
T {10 fingers of 7 um at vbp, about 29 uA; L=2 and 140 um2 for output resistance and matching. 5 um fingers (21 uA) lagged 5.7 degrees at 200 kHz at ss_hot} -140 290 0 0 0.2 0.2 {}
T {RETURN AMPLIFIER} 400 40 0 0 0.3 0.3 {}
T {vret = V0 + G (vf - vref) with G about 0.7, and V0 is MN1's Vgs copied by MNG.
ga's return therefore meets MN1's gate level only with vf at vref, and an offset reaches vf divided by G.
A return to a fixed replica level would multiply the offset by the stage's gain of about 75} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPT W=7 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_MPT_t lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_MPT_g lab=vbp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_MPT_b2 lab=tail_ref}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_MPT_w lab=vdd}
T {one finger of MP1, about 2.8 uA for the tail, so that MNG carries one MN1 finger's current} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MNT W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 320 0 1 {name=l_MNT_t lab=tail_ref}
C {devices/lab_pin.sym} 380 350 0 0 {name=l_MNT_g lab=tail_ref}
C {devices/lab_pin.sym} 420 380 0 1 {name=l_MNT_b2 lab=vss}
C {devices/lab_pin.sym} 420 350 0 1 {name=l_MNT_w lab=vss}
T {tail reference diode, 8 um2} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MT W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 1 {name=l_MT_t lab=tail}
C {devices/lab_pin.sym} 380 500 0 0 {name=l_MT_g lab=tail_ref}
C {devices/lab_pin.sym} 420 530 0 1 {name=l_MT_b2 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l_MT_w lab=vss}
T {1:1 with MNT, so each side carries half a finger's current} 460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MA W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 620 0 1 {name=l_MA_t lab=load_a}
C {devices/lab_pin.sym} 380 650 0 0 {name=l_MA_g lab=vfb}
C {devices/lab_pin.sym} 420 680 0 1 {name=l_MA_b2 lab=tail}
C {devices/lab_pin.sym} 420 650 0 1 {name=l_MA_w lab=vss}
T {lvt, so the tail keeps 0.2 V at ss_cold; 16 um2 for about 2 mV of offset} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MB W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_MB_t lab=load_b}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_MB_g lab=vref}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_MB_b2 lab=tail}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_MB_w lab=vss}
T {the same as MA, at vref} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPA W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l_MPA_t lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l_MPA_g lab=load_a}
C {devices/lab_pin.sym} 920 230 0 1 {name=l_MPA_b2 lab=load_a}
C {devices/lab_pin.sym} 920 200 0 1 {name=l_MPA_w lab=vdd}
T {pair load; 8 um2 pfets, so the copy into MNG matches within about 3 %} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=MPB W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 320 0 1 {name=l_MPB_t lab=vdd}
C {devices/lab_pin.sym} 880 350 0 0 {name=l_MPB_g lab=load_b}
C {devices/lab_pin.sym} 920 380 0 1 {name=l_MPB_b2 lab=load_b}
C {devices/lab_pin.sym} 920 350 0 1 {name=l_MPB_w lab=vdd}
T {MB's load, so both sides see the same drain voltage} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MPO W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 1 {name=l_MPO_t lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l_MPO_g lab=load_a}
C {devices/lab_pin.sym} 920 530 0 1 {name=l_MPO_b2 lab=vret}
C {devices/lab_pin.sym} 920 500 0 1 {name=l_MPO_w lab=vdd}
T {copies MA's current into MNG, the same as MPA} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 650 0 0 {name=MNG W=3 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 620 0 1 {name=l_MNG_t lab=vret}
C {devices/lab_pin.sym} 880 650 0 0 {name=l_MNG_g lab=vret}
C {devices/lab_pin.sym} 920 680 0 1 {name=l_MNG_b2 lab=vss}
C {devices/lab_pin.sym} 920 650 0 1 {name=l_MNG_w lab=vss}
T {one finger of MN1 at 1/20 of its current, so the same density} 960 640 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR} 100 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1100 0 0 {name=MNR1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l_MNR1_t lab=ga}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l_MNR1_g lab=gr}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l_MNR1_b2 lab=mid}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l_MNR1_w lab=vss}
T {the same as MNR2} 160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1250 0 0 {name=MNR2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l_MNR2_t lab=mid}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l_MNR2_g lab=gr}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l_MNR2_b2 lab=vret}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l_MNR2_w lab=vss}
T {in series with MNR1 about mid, gr one replica Vgs above it, so the pair carries at most about twice
the replica current either way and vf returns from a level move at the old rate.
Minimum size, because only nfet junctions may touch ga} 160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1400 0 0 {name=MNQ W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l_MNQ_t lab=gr}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l_MNQ_g lab=gr}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l_MNQ_b2 lab=mid}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l_MNQ_w lab=vss}
T {replica diode, the same device as MNR1 and MNR2} 160 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1100 0 0 {name=MPQ1 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l_MPQ1_t lab=vb}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l_MPQ1_g lab=vbr}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l_MPQ1_b2 lab=gr}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l_MPQ1_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1250 0 0 {name=MPQ2 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l_MPQ2_t lab=vb}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l_MPQ2_g lab=vbr}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l_MPQ2_b2 lab=gr}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l_MPQ2_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1400 0 0 {name=MPQ3 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l_MPQ3_t lab=vb}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l_MPQ3_g lab=vbr}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l_MPQ3_b2 lab=gr}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l_MPQ3_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1550 0 0 {name=MPQ4 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l_MPQ4_t lab=vb}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l_MPQ4_g lab=vbr}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l_MPQ4_b2 lab=gr}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l_MPQ4_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1700 0 0 {name=MPQ5 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l_MPQ5_t lab=vb}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l_MPQ5_g lab=vbr}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l_MPQ5_b2 lab=gr}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l_MPQ5_w lab=vdd}
T {five copies of the gp pseudo-resistor's device at vbr. At 125 C their drain leakage,
about 8 pA each, must exceed the n+ junction leakage of mid and ga} 1060 1090 0 0 0.2 0.2 {}
T {GATE DIVIDER} 100 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2000 0 0 {name=Cg1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1970 0 0 {name=l_Cg1_t lab=gr}
C {devices/lab_pin.sym} 100 2030 0 0 {name=l_Cg1_b lab=vret}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=Cg2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l_Cg2_t lab=gr}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l_Cg2_b lab=vss}
T {gr follows 0.54 of vret's swing, about n/2, so the pair conducts alike on both half waves of a tone} 260 1990 0 0 0.2 0.2 {}
T {SETTLE SWITCHES} 100 2150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2250 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 2220 0 1 {name=l_MS1_t lab=vret}
C {devices/lab_pin.sym} 80 2250 0 0 {name=l_MS1_g lab=settle}
C {devices/lab_pin.sym} 120 2280 0 1 {name=l_MS1_b2 lab=ga}
C {devices/lab_pin.sym} 120 2250 0 1 {name=l_MS1_w lab=vss}
T {ties ga to vret, the level that it returns to; an nfet alone passes ga at 0.41 to 0.56 V} 160 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=MS2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l_MS2_t lab=gr}
C {devices/lab_pin.sym} 80 2400 0 0 {name=l_MS2_g lab=settle}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l_MS2_b2 lab=vret}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l_MS2_w lab=vss}
T {ties gr to vret; MPQ lifts it to its level after release while ga holds.
L=1 for low leakage into gr at 125 C} 160 2390 0 0 0.2 0.2 {}
T {REFERENCE} 1600 40 0 0 0.3 0.3 {}
T {vref = 10/21 of the supply from 21 equal units of 86 kOhm, about 1 uA. The ratio sits below 1/2
because the driver reaches closer to vss than the load to vdd} 1600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 150 0 0 {name=R1
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l_R1_p lab=vdd}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l_R1_m lab=divider1}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l_R1_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 250 0 0 {name=R2
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l_R2_p lab=divider1}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l_R2_m lab=divider2}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l_R2_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 350 0 0 {name=R3
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l_R3_p lab=divider2}
C {devices/lab_pin.sym} 1600 380 0 1 {name=l_R3_m lab=divider3}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l_R3_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 450 0 0 {name=R4
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l_R4_p lab=divider3}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l_R4_m lab=divider4}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l_R4_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 550 0 0 {name=R5
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 520 0 1 {name=l_R5_p lab=divider4}
C {devices/lab_pin.sym} 1600 580 0 1 {name=l_R5_m lab=divider5}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l_R5_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 650 0 0 {name=R6
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 620 0 1 {name=l_R6_p lab=divider5}
C {devices/lab_pin.sym} 1600 680 0 1 {name=l_R6_m lab=divider6}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l_R6_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 750 0 0 {name=R7
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l_R7_p lab=divider6}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l_R7_m lab=divider7}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l_R7_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 150 0 0 {name=R8
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 120 0 1 {name=l_R8_p lab=divider7}
C {devices/lab_pin.sym} 1750 180 0 1 {name=l_R8_m lab=divider8}
C {devices/lab_pin.sym} 1730 150 0 0 {name=l_R8_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 250 0 0 {name=R9
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 220 0 1 {name=l_R9_p lab=divider8}
C {devices/lab_pin.sym} 1750 280 0 1 {name=l_R9_m lab=divider9}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l_R9_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 350 0 0 {name=R10
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 320 0 1 {name=l_R10_p lab=divider9}
C {devices/lab_pin.sym} 1750 380 0 1 {name=l_R10_m lab=divider10}
C {devices/lab_pin.sym} 1730 350 0 0 {name=l_R10_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 450 0 0 {name=R11
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 420 0 1 {name=l_R11_p lab=divider10}
C {devices/lab_pin.sym} 1750 480 0 1 {name=l_R11_m lab=vref}
C {devices/lab_pin.sym} 1730 450 0 0 {name=l_R11_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 550 0 0 {name=R12
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 520 0 1 {name=l_R12_p lab=vref}
C {devices/lab_pin.sym} 1750 580 0 1 {name=l_R12_m lab=divider11}
C {devices/lab_pin.sym} 1730 550 0 0 {name=l_R12_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 650 0 0 {name=R13
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 620 0 1 {name=l_R13_p lab=divider11}
C {devices/lab_pin.sym} 1750 680 0 1 {name=l_R13_m lab=divider12}
C {devices/lab_pin.sym} 1730 650 0 0 {name=l_R13_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 750 0 0 {name=R14
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 720 0 1 {name=l_R14_p lab=divider12}
C {devices/lab_pin.sym} 1750 780 0 1 {name=l_R14_m lab=divider13}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l_R14_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 150 0 0 {name=R15
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 120 0 1 {name=l_R15_p lab=divider13}
C {devices/lab_pin.sym} 1900 180 0 1 {name=l_R15_m lab=divider14}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l_R15_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 250 0 0 {name=R16
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l_R16_p lab=divider14}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l_R16_m lab=divider15}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l_R16_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 350 0 0 {name=R17
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l_R17_p lab=divider15}
C {devices/lab_pin.sym} 1900 380 0 1 {name=l_R17_m lab=divider16}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l_R17_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 450 0 0 {name=R18
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l_R18_p lab=divider16}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l_R18_m lab=divider17}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l_R18_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 550 0 0 {name=R19
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l_R19_p lab=divider17}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l_R19_m lab=divider18}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l_R19_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 650 0 0 {name=R20
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 620 0 1 {name=l_R20_p lab=divider18}
C {devices/lab_pin.sym} 1900 680 0 1 {name=l_R20_m lab=divider19}
C {devices/lab_pin.sym} 1880 650 0 0 {name=l_R20_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 750 0 0 {name=R21
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l_R21_p lab=divider19}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l_R21_m lab=vss}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l_R21_b lab=vss}
