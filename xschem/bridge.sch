v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate cross-coupled bridge into the storage node} -300 -420 0 0 0.4 0.4 {}
T {n-well of both pfets on VSTORE} -300 -380 0 0 0.25 0.25 {}
T {p1, p2: lvt, so that the 1.0 V of gate drive at VSTORE 1.0 V,
ss, -40 C still turns them on (44 mV at 40 uA, against 0.23 V
for a standard pfet). L = 1 holds the off leakage to 38 nA
at ff, 85 C and 1.4 V} 260 -300 0 0 0.2 0.2 {}
T {n1, n2: about 1.3 kOhm at 1.2 V of gate drive,
the comparators' sense resistor. L = 0.5 for
low leakage and a steady resistance over corners} 260 -40 0 0 0.2 0.2 {}
T {wire loads, 20 fF a leg} -300 100 0 0 0.2 0.2 {}
C {iopin.sym} -300 -320 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSTORE}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=MP1 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 20 -290 0 1 {name=l2 lab=VSTORE}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=VSTORE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -260 0 0 {name=MP2 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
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
T {clamps for the inductor's return current after a kick. MOS rather than the kit's
pw2nd diode, whose near-zero series resistance makes ngspice lose convergence} -300 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MC1 L=0.15 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=lMC1g lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=lMC1d lab=INP}
C {lab_pin.sym} 20 480 0 1 {name=lMC1s lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=lMC1b lab=VSS}
T {gate on VSS: conducts with its drain junction once INP falls a threshold below VSS} 110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MC2 L=0.15 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lMC2g lab=VSS}
C {lab_pin.sym} 20 570 0 1 {name=lMC2d lab=INN}
C {lab_pin.sym} 20 630 0 1 {name=lMC2s lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=lMC2b lab=VSS}
T {as MC1} 110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MC3 L=0.15 W=1600 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=lMC3g lab=INP}
C {lab_pin.sym} 20 720 0 1 {name=lMC3d lab=INP}
C {lab_pin.sym} 20 780 0 1 {name=lMC3s lab=VSTORE}
C {lab_pin.sym} 20 750 0 1 {name=lMC3b lab=INP}
T {diode-connected in its own p-well on INP, inside a deep n-well on VSTORE. A pfet with its gate on VSTORE
needs about 1 V for 15 mA when slow and cold, and at L = 0.15 it leaks microamps when fast and hot} 110 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MC4 L=0.15 W=1600 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=lMC4g lab=INN}
C {lab_pin.sym} 20 870 0 1 {name=lMC4d lab=INN}
C {lab_pin.sym} 20 930 0 1 {name=lMC4s lab=VSTORE}
C {lab_pin.sym} 20 900 0 1 {name=lMC4b lab=INN}
T {as MC3} 110 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1050 0 0 {name=DCL model=model__parasitic__diode_ps2dn area=7200 perim=340 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=lDCLa lab=VSTORE}
C {lab_pin.sym} 0 1080 0 1 {name=lDCLc lab=VSS}
T {deep n-well of MC3 and MC4 to substrate. Their p-well junctions are left out, as for the LX clamp} 110 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1200 0 0 {name=CM1 model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 1170 0 0 {name=lCM1a lab=INP}
C {lab_pin.sym} -200 1230 0 0 {name=lCM1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1200 0 0 {name=CM2 model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 1170 0 0 {name=lCM2a lab=INN}
C {lab_pin.sym} -100 1230 0 0 {name=lCM2b lab=VSS}
T {about 40 pF each. When the switch closes, the charge of LX's own capacitance and the snubber moves the
common mode of INP and INN, which without these rests on a few pF of pads and junctions} 0 1170 0 0 0.2 0.2 {}
