v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
T {pmos pair against VSS, mirror load, common-source second stage, hysteresis current into b} -600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=M1 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=VDD}
T {lvt diode, takes 100 nA at low supply} 110 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -450 0 0 {name=M2 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 520 -480 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -420 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 -450 0 1 {name=l8 lab=VDD}
T {tail, two copies of M1 for 200 nA} 610 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=M3 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -450 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 920 -480 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 920 -420 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 920 -450 0 1 {name=l12 lab=VDD}
T {second copy of M1} 1010 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M4 L=4 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 520 -280 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 520 -220 0 1 {name=l15 lab=a}
C {lab_pin.sym} 520 -250 0 1 {name=l16 lab=VDD}
T {120 um2 of gate for offset, well on VDD so kicks miss the tail} 610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M5 L=4 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 920 -280 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 920 -220 0 1 {name=l19 lab=b}
C {lab_pin.sym} 920 -250 0 1 {name=l20 lab=VDD}
T {reference side, matched to M4} 1010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=a}
C {lab_pin.sym} 520 -30 0 1 {name=l22 lab=a}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=a_mid}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
T {two L 20 in series: strong inversion matches better} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M7 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l25 lab=a}
C {lab_pin.sym} 520 120 0 1 {name=l26 lab=a_mid}
C {lab_pin.sym} 520 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l28 lab=VSS}
T {lower half of the M6 stack} 610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 L=20 W=1.03 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=a}
C {lab_pin.sym} 920 -30 0 1 {name=l30 lab=b}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=b_mid}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSS}
T {3 % wider than M6: trip up near +2 mV} 1010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M9 L=20 W=1.03 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l33 lab=a}
C {lab_pin.sym} 920 120 0 1 {name=l34 lab=b_mid}
C {lab_pin.sym} 920 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l36 lab=VSS}
T {lower half of the M8 stack} 1010 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l37 lab=b}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=c}
C {lab_pin.sym} 1520 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VSS}
T {small gate on b, its offset is divided by the gain at b. W/L of 2 sinks the clamp current with c under 15 mV, below the step pilot's window} 1610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M19 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l73 lab=b}
C {lab_pin.sym} 2320 -30 0 1 {name=l74 lab=b}
C {lab_pin.sym} 2320 30 0 1 {name=l75 lab=c}
C {lab_pin.sym} 2320 0 0 1 {name=l76 lab=VSS}
T {clamp, holds b near 0.7 V while OUT is high, so a kick leaves less to slew back. Long and narrow so that M10 outweighs it} 2410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=M11 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 1520 -280 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1520 -220 0 1 {name=l43 lab=c}
C {lab_pin.sym} 1520 -250 0 1 {name=l44 lab=VDD}
T {half of M1, 50 nA for the second stage} 1610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M12 L=20 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l45 lab=IBIAS}
C {lab_pin.sym} 520 370 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 520 430 0 1 {name=l47 lab=inject_mid}
C {lab_pin.sym} 520 400 0 1 {name=l48 lab=VDD}
T {two in series give about 4 nA, 3 mV of hysteresis} 610 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 550 0 0 {name=M13 L=20 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 520 520 0 1 {name=l50 lab=inject_mid}
C {lab_pin.sym} 520 580 0 1 {name=l51 lab=inject}
C {lab_pin.sym} 520 550 0 1 {name=l52 lab=VDD}
T {lower half of the M12 stack} 610 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l53 lab=c}
C {lab_pin.sym} 920 370 0 1 {name=l54 lab=inject}
C {lab_pin.sym} 920 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l56 lab=VSS}
T {minimum switch, shunts the hysteresis current while OUT is low} 1010 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l57 lab=inject}
C {lab_pin.sym} 1320 370 0 1 {name=l58 lab=inject}
C {lab_pin.sym} 1320 430 0 1 {name=l59 lab=b}
C {lab_pin.sym} 1320 400 0 1 {name=l60 lab=VSS}
T {minimum lvt diode, light on b, blocks while inject is shunted} 1410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M16 L=1.2 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l61 lab=inject}
C {lab_pin.sym} 1720 370 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1720 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l64 lab=VSS}
T {about 12 fF: hysteresis starts 1 to 2 us after OUT rises, so a kick is not held} 1810 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l65 lab=c}
C {lab_pin.sym} 1520 670 0 1 {name=l66 lab=OUT}
C {lab_pin.sym} 1520 730 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l68 lab=VSS}
T {half the width of M18} 1610 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M18 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l69 lab=c}
C {lab_pin.sym} 1520 870 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1520 930 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1520 900 0 1 {name=l72 lab=VDD}
T {output inverter, drives one hd gate} 1610 890 0 0 0.2 0.2 {}
T {no wire loads added: every net is short, and b already carries about 40 fF of gate and junction} -600 1050 0 0 0.2 0.2 {}
