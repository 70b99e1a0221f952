v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BOOT}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=CS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSTORE}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=LX}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=INN}
T {well junctions of the two deep n-wells in flip_switch. Magic extracts no well diodes, so they are kept out of the drawn cell and placed beside it} -600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 0 -200 0 0 {name=DPW model=model__parasitic__diode_pw2dn area=100 perim=300 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=BOOT}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=CS}
T {p-well to deep n-well: full 75 x 75 um perimeter but only 100 um2 of area. Larger pw2dn instances stall ngspice, and this junction only adds to CBOOT} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=6400 perim=320 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=BOOT}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=VSS}
T {deep n-well, 80 x 80 um, to the substrate. Its charge comes out of CBOOT when CS rises} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 200 0 0 {name=DCLS model=model__parasitic__diode_ps2dn area=900 perim=120 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=VSS}
T {MCLH deep n-well to substrate. Its p-well to deep n-well junction, on LX and in parallel with MCLH, is left out: the kit's pw2dn model stalls ngspice in forward bias} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 0 400 0 0 {name=QLX[1:60] model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l7 lab=BOOT}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=CS}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=LX}
C {lab_pin.sym} 20 400 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/npn_05v5.sym} 0 600 0 0 {name=QINN[1:60] model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l11 lab=BOOT}
C {lab_pin.sym} -20 600 0 0 {name=l12 lab=CS}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 20 600 0 1 {name=l14 lab=VSS}
T {vertical NPN under each switch drain: n+ drain (emitter), p-well on CS (base), deep n-well (collector), 60 units of 1 um2 for about 60 um2 of drawn drain a device} 110 390 0 0 0.2 0.2 {}
