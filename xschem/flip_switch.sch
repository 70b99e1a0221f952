v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=LX}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=ON_LX}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=ON_INN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSTORE}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=CS}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=BOOT}
T {bootstrapped switch: two lvt nfets with common source CS in an isolated p-well, gates driven from the floating BOOT/CS supply} -600 -560 0 0 0.3 0.3 {}
T {deep n-well and its n-well ring tied to CS, so the vertical NPN under each drain has its collector on its base. The BOOT pfets sit in their own n-well outside it} -600 -520 0 0 0.25 0.25 {}
T {CS and BOOT are ports for flip_switch_wells, placed beside this cell, which holds the well junctions that the layout does not extract} -600 -490 0 0 0.25 0.25 {}
T {switch} 0 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MLX L=0.18 W=270 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=GLX}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=LX}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=CS}
T {about 3.3 Ohm at 1.8 V of drive, typical. L 0.18 keeps off leakage near 20 nA at ff, 85 C. Ten 27 um fingers, the longest that taps at both ends keep within the latch-up distance} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MINN L=0.18 W=270 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=GINN}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=CS}
T {matched to MLX, so both polarities ring alike} 110 -10 0 0 0.2 0.2 {}
T {bootstrap} 0 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=CBOOT L=20 W=390 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=BOOT}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=CS}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=CS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=CS}
T {7800 um2 of gate, about 65 pF, 80 times the inversion charge of both switch gates. Sized for the sag, which the hold resistors' current adds to. L 20 for few extracted devices} 110 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CBOOT2 model=cap_mim_m3_1 W=30 L=27 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l13 lab=BOOT}
C {lab_pin.sym} 0 530 0 1 {name=l14 lab=CS}
T {MIM over CBOOT, 14.8 pF more in the same area. Nine 30 x 27 units} 110 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MPD L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 20 1070 0 1 {name=l20 lab=CS}
C {lab_pin.sym} 20 1130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l22 lab=VSS}
T {pulls CS to VSS between flips, CS reaches 5 V devices only} 110 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=MCH L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l23 lab=chg_n}
C {lab_pin.sym} 20 1270 0 1 {name=l24 lab=BOOT}
C {lab_pin.sym} 20 1330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l26 lab=BOOT}
T {charger, n-well on BOOT. Off whenever chg_n is at BOOT} 110 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MQP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l27 lab=chg_en}
C {lab_pin.sym} 20 1470 0 1 {name=l28 lab=BOOT}
C {lab_pin.sym} 20 1530 0 1 {name=l29 lab=chg_n}
C {lab_pin.sym} 20 1500 0 1 {name=l30 lab=BOOT}
T {chg_n at BOOT unless chg_en is high and CS near VSS} 110 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1700 0 0 {name=MQN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l31 lab=chg_en}
C {lab_pin.sym} 20 1670 0 1 {name=l32 lab=chg_n}
C {lab_pin.sym} 20 1730 0 1 {name=l33 lab=CS}
C {lab_pin.sym} 20 1700 0 1 {name=l34 lab=CS}
T {needs chg_en a threshold above CS, so no charge flows while CS is up} 110 1690 0 0 0.2 0.2 {}
T {input buffers and refresh timing (VDD domain)} 1000 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MI1P_LX L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l35 lab=ON_LX}
C {lab_pin.sym} 1020 -230 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l37 lab=lx_n}
C {lab_pin.sym} 1020 -200 0 1 {name=l38 lab=VDD}
T {small input load on the sequencer cell} 1110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MI1N_LX L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=ON_LX}
C {lab_pin.sym} 1020 -30 0 1 {name=l40 lab=lx_n}
C {lab_pin.sym} 1020 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l42 lab=VSS}
T {minimum input load} 1110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MI2P_LX L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l43 lab=lx_n}
C {lab_pin.sym} 1020 170 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1020 230 0 1 {name=l45 lab=lx_on}
C {lab_pin.sym} 1020 200 0 1 {name=l46 lab=VDD}
T {drives the level-shift gates and the refresh logic} 1110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MI2N_LX L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l47 lab=lx_n}
C {lab_pin.sym} 1020 370 0 1 {name=l48 lab=lx_on}
C {lab_pin.sym} 1020 430 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l50 lab=VSS}
T {half of MI2P, rise and fall alike} 1110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MI1P_INN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l51 lab=ON_INN}
C {lab_pin.sym} 1020 570 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l53 lab=inn_n}
C {lab_pin.sym} 1020 600 0 1 {name=l54 lab=VDD}
T {as MI1P_LX} 1110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MI1N_INN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l55 lab=ON_INN}
C {lab_pin.sym} 1020 770 0 1 {name=l56 lab=inn_n}
C {lab_pin.sym} 1020 830 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l58 lab=VSS}
T {minimum input load} 1110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MI2P_INN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l59 lab=inn_n}
C {lab_pin.sym} 1020 970 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1020 1030 0 1 {name=l61 lab=inn_on}
C {lab_pin.sym} 1020 1000 0 1 {name=l62 lab=VDD}
T {as MI2P_LX} 1110 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MI2N_INN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l63 lab=inn_n}
C {lab_pin.sym} 1020 1170 0 1 {name=l64 lab=inn_on}
C {lab_pin.sym} 1020 1230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l66 lab=VSS}
T {half of MI2P, rise and fall alike} 1110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MAP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1400 0 0 {name=l67 lab=lx_n}
C {lab_pin.sym} 1020 1370 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1020 1430 0 1 {name=l69 lab=any_on}
C {lab_pin.sym} 1020 1400 0 1 {name=l70 lab=VDD}
T {any_on: either ON input high} 1110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MAP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1600 0 0 {name=l71 lab=inn_n}
C {lab_pin.sym} 1020 1570 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1020 1630 0 1 {name=l73 lab=any_on}
C {lab_pin.sym} 1020 1600 0 1 {name=l74 lab=VDD}
T {as MAP1} 1110 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MAN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l75 lab=lx_n}
C {lab_pin.sym} 1020 1770 0 1 {name=l76 lab=any_on}
C {lab_pin.sym} 1020 1830 0 1 {name=l77 lab=any_mid}
C {lab_pin.sym} 1020 1800 0 1 {name=l78 lab=VSS}
T {series pair, clears any_on when both ON are low} 1110 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MAN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=l79 lab=inn_n}
C {lab_pin.sym} 1020 1970 0 1 {name=l80 lab=any_mid}
C {lab_pin.sym} 1020 2030 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1020 2000 0 1 {name=l82 lab=VSS}
T {as MAN1} 1110 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=MRP L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2200 0 0 {name=l83 lab=any_on}
C {lab_pin.sym} 1020 2170 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1020 2230 0 1 {name=l85 lab=rel}
C {lab_pin.sym} 1020 2200 0 1 {name=l86 lab=VDD}
T {weak pull-up: rel, and so pd, rise some 60 ns after both ON inputs fall} 1110 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l87 lab=any_on}
C {lab_pin.sym} 1020 2370 0 1 {name=l88 lab=rel}
C {lab_pin.sym} 1020 2430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1020 2400 0 1 {name=l90 lab=VSS}
T {clears rel at once when either ON rises} 1110 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2600 0 0 {name=CREL L=3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2600 0 0 {name=l91 lab=rel}
C {lab_pin.sym} 1020 2570 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1020 2630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1020 2600 0 1 {name=l94 lab=VDD}
T {delay capacitance, to VDD so rel and pd start high at power-up} 1110 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2800 0 0 {name=MR3P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2800 0 0 {name=l95 lab=rel}
C {lab_pin.sym} 1020 2770 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1020 2830 0 1 {name=l97 lab=rel_n}
C {lab_pin.sym} 1020 2800 0 1 {name=l98 lab=VDD}
T {minimum inverter, light load} 1110 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=MR3N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3000 0 0 {name=l99 lab=rel}
C {lab_pin.sym} 1020 2970 0 1 {name=l100 lab=rel_n}
C {lab_pin.sym} 1020 3030 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1020 3000 0 1 {name=l102 lab=VSS}
T {half of MR3P} 1110 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=MR4P1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3200 0 0 {name=l103 lab=rel_n}
C {lab_pin.sym} 1020 3170 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1020 3230 0 1 {name=l105 lab=pd_a}
C {lab_pin.sym} 1020 3200 0 1 {name=l106 lab=VDD}
T {pd: NOR of rel_n and both ON, so pd falls two stages after either ON rises} 1110 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=MR4P2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3400 0 0 {name=l107 lab=lx_on}
C {lab_pin.sym} 1020 3370 0 1 {name=l108 lab=pd_a}
C {lab_pin.sym} 1020 3430 0 1 {name=l109 lab=pd_b}
C {lab_pin.sym} 1020 3400 0 1 {name=l110 lab=VDD}
T {as MR4P1} 1110 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3600 0 0 {name=MR4P3 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3600 0 0 {name=l111 lab=inn_on}
C {lab_pin.sym} 1020 3570 0 1 {name=l112 lab=pd_b}
C {lab_pin.sym} 1020 3630 0 1 {name=l113 lab=pd}
C {lab_pin.sym} 1020 3600 0 1 {name=l114 lab=VDD}
T {as MR4P1} 1110 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3800 0 0 {name=MR4N1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3800 0 0 {name=l115 lab=rel_n}
C {lab_pin.sym} 1020 3770 0 1 {name=l116 lab=pd}
C {lab_pin.sym} 1020 3830 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1020 3800 0 1 {name=l118 lab=VSS}
T {pd low while rel is low} 1110 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4000 0 0 {name=MR4N2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4000 0 0 {name=l119 lab=lx_on}
C {lab_pin.sym} 1020 3970 0 1 {name=l120 lab=pd}
C {lab_pin.sym} 1020 4030 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1020 4000 0 1 {name=l122 lab=VSS}
T {takes MPD off before either gate leaves CS} 1110 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4200 0 0 {name=MR4N3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4200 0 0 {name=l123 lab=inn_on}
C {lab_pin.sym} 1020 4170 0 1 {name=l124 lab=pd}
C {lab_pin.sym} 1020 4230 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1020 4200 0 1 {name=l126 lab=VSS}
T {as MR4N2} 1110 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4400 0 0 {name=MCP L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4400 0 0 {name=l127 lab=rel_n}
C {lab_pin.sym} 1020 4370 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1020 4430 0 1 {name=l129 lab=chg}
C {lab_pin.sym} 1020 4400 0 1 {name=l130 lab=VDD}
T {chg follows later still, once the pull-down has taken CS to VSS} 1110 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4600 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4600 0 0 {name=l131 lab=rel_n}
C {lab_pin.sym} 1020 4570 0 1 {name=l132 lab=chg}
C {lab_pin.sym} 1020 4630 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1020 4600 0 1 {name=l134 lab=VSS}
T {clears chg at once when either ON rises} 1110 4590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4800 0 0 {name=CCHG L=3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4800 0 0 {name=l135 lab=chg}
C {lab_pin.sym} 1020 4770 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1020 4830 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1020 4800 0 1 {name=l138 lab=VDD}
T {as CREL, so chg_en also starts high} 1110 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5000 0 0 {name=MC3P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 5000 0 0 {name=l139 lab=chg}
C {lab_pin.sym} 1020 4970 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1020 5030 0 1 {name=l141 lab=chg_b}
C {lab_pin.sym} 1020 5000 0 1 {name=l142 lab=VDD}
T {minimum inverter} 1110 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5200 0 0 {name=MC3N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 5200 0 0 {name=l143 lab=chg}
C {lab_pin.sym} 1020 5170 0 1 {name=l144 lab=chg_b}
C {lab_pin.sym} 1020 5230 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1020 5200 0 1 {name=l146 lab=VSS}
T {half of MC3P} 1110 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5400 0 0 {name=MC4P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 5400 0 0 {name=l147 lab=chg_b}
C {lab_pin.sym} 1020 5370 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1020 5430 0 1 {name=l149 lab=chg_en}
C {lab_pin.sym} 1020 5400 0 1 {name=l150 lab=VDD}
T {chg_en: charger enable, once CS has reached VSS} 1110 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5600 0 0 {name=MC4N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 5600 0 0 {name=l151 lab=chg_b}
C {lab_pin.sym} 1020 5570 0 1 {name=l152 lab=chg_en}
C {lab_pin.sym} 1020 5630 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1020 5600 0 1 {name=l154 lab=VSS}
T {half of MC4P, drives only the g5v0 qualifier gates} 1110 5590 0 0 0.2 0.2 {}
T {GLX driver: level shift, latch in the BOOT/CS domain, two inverters} 2000 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MS_LX L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l155 lab=lx_on}
C {lab_pin.sym} 2020 -230 0 1 {name=l156 lab=lx_set}
C {lab_pin.sym} 2020 -170 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2020 -200 0 1 {name=l158 lab=VSS}
T {holds the set node under 0.3 V against the latch pfet at every corner. About 0.12 mA from CS while ON is high} 2110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MR_LX L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l159 lab=lx_n}
C {lab_pin.sym} 2020 -30 0 1 {name=l160 lab=lx_rst}
C {lab_pin.sym} 2020 30 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l162 lab=VSS}
T {resets the latch while ON is low} 2110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MLP1_LX L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l163 lab=lx_rst}
C {lab_pin.sym} 2020 170 0 1 {name=l164 lab=BOOT}
C {lab_pin.sym} 2020 230 0 1 {name=l165 lab=lx_set}
C {lab_pin.sym} 2020 200 0 1 {name=l166 lab=BOOT}
T {L 0.25, so it charges the latch node and its 30 fF of wiring in a few ns} 2110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MLN1_LX L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l167 lab=lx_rst}
C {lab_pin.sym} 2020 370 0 1 {name=l168 lab=lx_set}
C {lab_pin.sym} 2020 430 0 1 {name=l169 lab=CS}
C {lab_pin.sym} 2020 400 0 1 {name=l170 lab=CS}
T {strong, holds the low node at CS against the level-shift current} 2110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MLP2_LX L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l171 lab=lx_set}
C {lab_pin.sym} 2020 570 0 1 {name=l172 lab=BOOT}
C {lab_pin.sym} 2020 630 0 1 {name=l173 lab=lx_rst}
C {lab_pin.sym} 2020 600 0 1 {name=l174 lab=BOOT}
T {matched to MLP1, so the latch is symmetric to CS steps} 2110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MLN2_LX L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l175 lab=lx_set}
C {lab_pin.sym} 2020 770 0 1 {name=l176 lab=lx_rst}
C {lab_pin.sym} 2020 830 0 1 {name=l177 lab=CS}
C {lab_pin.sym} 2020 800 0 1 {name=l178 lab=CS}
T {matched to MLN1} 2110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MD1P_LX L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l179 lab=lx_rst}
C {lab_pin.sym} 2020 970 0 1 {name=l180 lab=BOOT}
C {lab_pin.sym} 2020 1030 0 1 {name=l181 lab=lx_drv}
C {lab_pin.sym} 2020 1000 0 1 {name=l182 lab=BOOT}
T {small first stage, light load on the latch} 2110 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MD1N_LX L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l183 lab=lx_rst}
C {lab_pin.sym} 2020 1170 0 1 {name=l184 lab=lx_drv}
C {lab_pin.sym} 2020 1230 0 1 {name=l185 lab=CS}
C {lab_pin.sym} 2020 1200 0 1 {name=l186 lab=CS}
T {half of MD1P} 2110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1400 0 0 {name=MD2P_LX L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l187 lab=lx_drv}
C {lab_pin.sym} 2020 1370 0 1 {name=l188 lab=BOOT}
C {lab_pin.sym} 2020 1430 0 1 {name=l189 lab=GLX}
C {lab_pin.sym} 2020 1400 0 1 {name=l190 lab=BOOT}
T {gate to BOOT in a few ns. hvt keeps its off leakage under 50 nA at ff, 85 C} 2110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MD2N_LX L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1600 0 0 {name=l191 lab=lx_drv}
C {lab_pin.sym} 2020 1570 0 1 {name=l192 lab=GLX}
C {lab_pin.sym} 2020 1630 0 1 {name=l193 lab=CS}
C {lab_pin.sym} 2020 1600 0 1 {name=l194 lab=CS}
T {holds the off gate at CS against drain coupling} 2110 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1820 0 0 {name=RH_LX L=4000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1790 0 1 {name=l195 lab=GLX}
C {lab_pin.sym} 2000 1850 0 1 {name=l196 lab=CS}
C {lab_pin.sym} 1980 1820 0 0 {name=l197 lab=CS}
T {4 MOhm: holds the gate at CS without VDD, 0.45 uA from BOOT while on} 2110 1810 0 0 0.2 0.2 {}
T {GINN driver: level shift, latch in the BOOT/CS domain, two inverters} 3000 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -200 0 0 {name=MS_INN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l198 lab=inn_on}
C {lab_pin.sym} 3020 -230 0 1 {name=l199 lab=inn_set}
C {lab_pin.sym} 3020 -170 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 3020 -200 0 1 {name=l201 lab=VSS}
T {as MS_LX} 3110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MR_INN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l202 lab=inn_n}
C {lab_pin.sym} 3020 -30 0 1 {name=l203 lab=inn_rst}
C {lab_pin.sym} 3020 30 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l205 lab=VSS}
T {as MR_LX} 3110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MLP1_INN L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l206 lab=inn_rst}
C {lab_pin.sym} 3020 170 0 1 {name=l207 lab=BOOT}
C {lab_pin.sym} 3020 230 0 1 {name=l208 lab=inn_set}
C {lab_pin.sym} 3020 200 0 1 {name=l209 lab=BOOT}
T {as MLP1_LX} 3110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MLN1_INN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l210 lab=inn_rst}
C {lab_pin.sym} 3020 370 0 1 {name=l211 lab=inn_set}
C {lab_pin.sym} 3020 430 0 1 {name=l212 lab=CS}
C {lab_pin.sym} 3020 400 0 1 {name=l213 lab=CS}
T {as MLN1_LX} 3110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MLP2_INN L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l214 lab=inn_set}
C {lab_pin.sym} 3020 570 0 1 {name=l215 lab=BOOT}
C {lab_pin.sym} 3020 630 0 1 {name=l216 lab=inn_rst}
C {lab_pin.sym} 3020 600 0 1 {name=l217 lab=BOOT}
T {matched to MLP1, so the latch is symmetric to CS steps} 3110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MLN2_INN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 800 0 0 {name=l218 lab=inn_set}
C {lab_pin.sym} 3020 770 0 1 {name=l219 lab=inn_rst}
C {lab_pin.sym} 3020 830 0 1 {name=l220 lab=CS}
C {lab_pin.sym} 3020 800 0 1 {name=l221 lab=CS}
T {matched to MLN1} 3110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MD1P_INN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1000 0 0 {name=l222 lab=inn_rst}
C {lab_pin.sym} 3020 970 0 1 {name=l223 lab=BOOT}
C {lab_pin.sym} 3020 1030 0 1 {name=l224 lab=inn_drv}
C {lab_pin.sym} 3020 1000 0 1 {name=l225 lab=BOOT}
T {small first stage, light load on the latch} 3110 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MD1N_INN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1200 0 0 {name=l226 lab=inn_rst}
C {lab_pin.sym} 3020 1170 0 1 {name=l227 lab=inn_drv}
C {lab_pin.sym} 3020 1230 0 1 {name=l228 lab=CS}
C {lab_pin.sym} 3020 1200 0 1 {name=l229 lab=CS}
T {half of MD1P} 3110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1400 0 0 {name=MD2P_INN L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 1400 0 0 {name=l230 lab=inn_drv}
C {lab_pin.sym} 3020 1370 0 1 {name=l231 lab=BOOT}
C {lab_pin.sym} 3020 1430 0 1 {name=l232 lab=GINN}
C {lab_pin.sym} 3020 1400 0 1 {name=l233 lab=BOOT}
T {as MD2P_LX} 3110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=MD2N_INN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1600 0 0 {name=l234 lab=inn_drv}
C {lab_pin.sym} 3020 1570 0 1 {name=l235 lab=GINN}
C {lab_pin.sym} 3020 1630 0 1 {name=l236 lab=CS}
C {lab_pin.sym} 3020 1600 0 1 {name=l237 lab=CS}
T {as MD2N_LX} 3110 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1820 0 0 {name=RH_INN L=4000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1790 0 1 {name=l238 lab=GINN}
C {lab_pin.sym} 3000 1850 0 1 {name=l239 lab=CS}
C {lab_pin.sym} 2980 1820 0 0 {name=l240 lab=CS}
T {as RH_LX} 3110 1810 0 0 0.2 0.2 {}
T {LX clamps and snubber} 0 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MCLH L=0.25 W=728 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l241 lab=LX}
C {lab_pin.sym} 20 2170 0 1 {name=l242 lab=LX}
C {lab_pin.sym} 20 2230 0 1 {name=l243 lab=VSTORE}
C {lab_pin.sym} 20 2200 0 1 {name=l244 lab=LX}
T {clamp to VSTORE, 26 mA within 0.8 V at ss, -40 C. Diode connected, in its own p-well on LX inside a deep n-well on VSTORE, as the bridge's high clamps. Standard threshold and L 0.25 for leakage under 50 nA at ff, 85 C} 110 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MCLL L=0.15 W=416 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 20 2570 0 1 {name=l248 lab=LX}
C {lab_pin.sym} 20 2630 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l250 lab=VSS}
T {clamp to VSS, 26 mA within 0.8 V with its drain junction, as the bridge's low clamps. The lvt device at L 0.18, W 300 leaked about 33 nA at ff, 85 C with LX at 1.4 V, this one under 1 nA} 110 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2820 0 0 {name=RSN L=8.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2790 0 1 {name=l251 lab=LX}
C {lab_pin.sym} 0 2850 0 1 {name=l252 lab=snub}
C {lab_pin.sym} -20 2820 0 0 {name=l253 lab=VSS}
T {2 kOhm, about sqrt(L / C_LX)} 110 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3020 0 0 {name=CSN1 model=cap_mim_m3_1 W=25 L=24.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 2990 0 1 {name=l254 lab=snub}
C {lab_pin.sym} 0 3050 0 1 {name=l255 lab=VSS}
T {20 pF in all, about four times LX's own 5 pF with pad and inductor. LX settles within 0.1 V of INP in 70 ns} 110 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3220 0 0 {name=CSN2 model=cap_mim_m3_1 W=25 L=24.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 3190 0 1 {name=l256 lab=snub}
C {lab_pin.sym} 0 3250 0 1 {name=l257 lab=VSS}
T {second half of the snubber capacitance. Each half is eight 25 x 24.5 units, 4900 um2} 110 3210 0 0 0.2 0.2 {}
