v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate cross-coupled bridge into the storage node} -300 -420 0 0 0.4 0.4 {}
T {n-well of both pfets on VSTORE} -300 -380 0 0 0.25 0.25 {}
T {p1, p2: about 1.4 kOhm at 1.2 V of gate drive,
so the harvester current drops under 0.1 V} 260 -300 0 0 0.2 0.2 {}
T {n1, n2: about 1.3 kOhm at 1.2 V of gate drive,
the comparators' sense resistor. L = 0.5 for
low leakage and a steady resistance over corners} 260 -40 0 0 0.2 0.2 {}
T {wire loads, 20 fF a leg} -300 100 0 0 0.2 0.2 {}
C {iopin.sym} -300 -320 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSTORE}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MP1 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 20 -290 0 1 {name=l2 lab=VSTORE}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=VSTORE}
C {sky130_fd_pr/pfet_01v8.sym} 160 -260 0 0 {name=MP2 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -260 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 180 -290 0 1 {name=l6 lab=VSTORE}
C {lab_pin.sym} 180 -230 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 180 -260 0 1 {name=l8 lab=VSTORE}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=INP}
C {lab_pin.sym} 20 -10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -40 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 180 -70 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 180 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 180 -40 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=CW1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 130 0 0 {name=l17 lab=INP}
C {lab_pin.sym} -200 190 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 160 0 0 {name=CW2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 130 0 0 {name=l19 lab=INN}
C {lab_pin.sym} -100 190 0 0 {name=l20 lab=VSS}
T {clamps for the inductor's return current after a kick, 26 mA within about 0.8 V} -300 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 0 420 0 0 {name=D1 model=diode_pw2nd_05v5 area=1000 perim=130 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 0 390 0 0 {name=l22 lab=INP}
T {1000 um2: 0.78 V at 26 mA typical, 0.5 nA reverse when hot} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 160 420 0 0 {name=D2 model=diode_pw2nd_05v5 area=1000 perim=130 spiceprefix=X}
C {lab_pin.sym} 160 450 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 160 390 0 0 {name=l24 lab=INN}
T {as D1} 200 410 0 0 0.2 0.2 {}
T {clamps to VSTORE: n+ on VSTORE in an isolated p-well on the pin, since the kit's p+ to n-well
junction needs over 0.9 V at 26 mA whatever its area} -300 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 660 0 0 {name=D3 model=diode_pw2nd_05v5 area=1000 perim=130 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=VSTORE}
T {as D1} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 160 660 0 0 {name=D4 model=diode_pw2nd_05v5 area=1000 perim=130 spiceprefix=X}
C {lab_pin.sym} 160 690 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 160 630 0 0 {name=l28 lab=VSTORE}
T {as D1} 200 650 0 0 0.2 0.2 {}
T {junctions of the two isolated p-wells, deep n-well on VSTORE} -300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 880 0 0 {name=D5 model=model__parasitic__diode_pw2dn area=1300 perim=150 spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 0 850 0 0 {name=l30 lab=VSTORE}
T {p-well of D3 to deep n-well} 40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 160 880 0 0 {name=D6 model=model__parasitic__diode_pw2dn area=1300 perim=150 spiceprefix=X}
C {lab_pin.sym} 160 910 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 160 850 0 0 {name=l32 lab=VSTORE}
T {p-well of D4 to deep n-well} 200 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 880 0 0 {name=D7 model=model__parasitic__diode_ps2dn area=3500 perim=250 spiceprefix=X}
C {lab_pin.sym} 400 910 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 400 850 0 0 {name=l34 lab=VSTORE}
T {substrate to both deep n-wells} 440 870 0 0 0.2 0.2 {}
