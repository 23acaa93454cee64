v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=out1}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=settle_b}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=100 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=out1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {common source, 100 uA; lvt so out1 sits near the mirror's own Vgs} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=400 L=2 nf=50 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {current sink, 100 uA by the vbn contract; 8 um fingers at L=2 like the vbn diode, for 0.7 % of current mismatch. L=4 raised the stage gain and cost 5 degrees of servo margin at ss_cold} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=R1 W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l9 lab=out1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l10 lab=zc}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l11 lab=vss}
T {nulling resistor, about 4.5 kOhm against 1/gm of M1 near 0.6 kOhm; the zero moves into the left half plane and lifts the buffer margin} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 40 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 10 0 0 {name=l12 lab=zc}
C {devices/lab_pin.sym} 300 70 0 0 {name=l13 lab=out}
T {Cc = 1.25 pF, top plate on the resistor side; 65 to 77 deg of buffer margin by double injection over the corners, where 0.8 pF left 45} 340 30 0 0 0.2 0.2 {}
T {SETTLE COMPENSATION} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 340 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 310 0 0 {name=l14 lab=zs}
C {devices/lab_pin.sym} 300 370 0 0 {name=l15 lab=out}
T {settle Miller capacitor, 3.2 pF, in parallel with Cc while settle is high; brings the follower's crossover near 15 MHz} 340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=M3 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 310 0 1 {name=l_M3_t lab=zs}
C {devices/lab_pin.sym} -20 340 0 0 {name=l_M3_g lab=settle_late}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M3_b lab=zr}
C {devices/lab_pin.sym} 20 340 0 1 {name=l_M3_w lab=vss}
T {nfet half of the switch into the settle capacitor; 5 um, since out1 sits near 1 V where the pfet carries most} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M4 W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_M4_t lab=zr}
C {devices/lab_pin.sym} -20 480 0 0 {name=l_M4_g lab=settle_late_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l_M4_b lab=zs}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_M4_w lab=vdd}
T {pfet half, 20 um so that it stays small beside the 3 kOhm resistor} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 590 0 1 {name=l_M5_t lab=out}
C {devices/lab_pin.sym} -20 620 0 0 {name=l_M5_g lab=settle_late}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_M5_b lab=zs}
C {devices/lab_pin.sym} 20 620 0 1 {name=l_M5_w lab=vdd}
T {holds the free plate at out while settle is low; weak, so the charge left at release drains over microseconds} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 480 0 0 {name=R2 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 450 0 0 {name=l16 lab=out1}
C {devices/lab_pin.sym} 300 510 0 0 {name=l17 lab=zr}
C {devices/lab_pin.sym} 280 480 0 0 {name=l18 lab=vss}
T {own nulling resistor, about 3 kOhm; through Rz the zero would hold the follower's loop gain above 0 dB up to its high poles} 340 470 0 0 0.2 0.2 {}
T {SETTLE DELAY} 700 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 340 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 310 0 1 {name=l_M6_t lab=vdd}
C {devices/lab_pin.sym} 680 340 0 0 {name=l_M6_g lab=settle_b}
C {devices/lab_pin.sym} 720 370 0 1 {name=l_M6_b lab=settle_late}
C {devices/lab_pin.sym} 720 340 0 1 {name=l_M6_w lab=vdd}
T {threshold skewed high (2 um pfet against a long nfet), so the settle capacitor opens only after settle_b has opened the gate switches} 760 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 450 0 1 {name=l_M7_t lab=settle_late}
C {devices/lab_pin.sym} 680 480 0 0 {name=l_M7_g lab=settle_b}
C {devices/lab_pin.sym} 720 510 0 1 {name=l_M7_b lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l_M7_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 310 0 1 {name=l_M8_t lab=vdd}
C {devices/lab_pin.sym} 880 340 0 0 {name=l_M8_g lab=settle_late}
C {devices/lab_pin.sym} 920 370 0 1 {name=l_M8_b lab=settle_late_b}
C {devices/lab_pin.sym} 920 340 0 1 {name=l_M8_w lab=vdd}
T {second stage of the delay} 960 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l_M9_t lab=settle_late_b}
C {devices/lab_pin.sym} 880 480 0 0 {name=l_M9_g lab=settle_late}
C {devices/lab_pin.sym} 920 510 0 1 {name=l_M9_b lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l_M9_w lab=vss}
