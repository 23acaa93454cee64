v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=out1}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=100 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=out1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {common source, 100 uA; lvt so out1 sits near the mirror's own Vgs} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=100 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {current sink, 100 uA by the vbn contract} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=R1 W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l9 lab=out1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l10 lab=zc}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l11 lab=vss}
T {nulling resistor, about 4.5 kOhm against 1/gm of M1 near 0.6 kOhm; the zero moves into the left half plane and lifts the buffer margin} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 40 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 10 0 0 {name=l12 lab=zc}
C {devices/lab_pin.sym} 300 70 0 0 {name=l13 lab=out}
T {Cc = 1.25 pF, top plate on the resistor side; 65 to 77 deg of buffer margin by double injection over the corners, where 0.8 pF left 45} 340 30 0 0 0.2 0.2 {}
