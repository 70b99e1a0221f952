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
T {pmos pair against VSS, cross-coupled loads for hysteresis, mirror second stage} -600 -560 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M4 L=6 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 520 -280 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 520 -220 0 1 {name=l15 lab=a}
C {lab_pin.sym} 520 -250 0 1 {name=l16 lab=tail}
T {48 um2 of gate for offset, weak inversion, well on tail} 610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M5 L=6 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 920 -280 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 920 -220 0 1 {name=l19 lab=b}
C {lab_pin.sym} 920 -250 0 1 {name=l20 lab=tail}
T {reference side, matched to M4} 1010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=a}
C {lab_pin.sym} 520 -30 0 1 {name=l22 lab=a}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
T {L 20 keeps load gm low against M4 and M5} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=b}
C {lab_pin.sym} 920 -30 0 1 {name=l26 lab=b}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M8 L=20 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l29 lab=b}
C {lab_pin.sym} 1320 -30 0 1 {name=l30 lab=a}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=VSS}
T {cross pair at 0.96 of M6: about 3 mV of hysteresis} 1410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M9 L=20 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l33 lab=a}
C {lab_pin.sym} 1720 -30 0 1 {name=l34 lab=b}
C {lab_pin.sym} 1720 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M10 L=20 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l37 lab=a}
C {lab_pin.sym} 520 220 0 1 {name=l38 lab=d}
C {lab_pin.sym} 520 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l40 lab=VSS}
T {half of M6, up to 100 nA} 610 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M11 L=20 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l41 lab=b}
C {lab_pin.sym} 920 220 0 1 {name=l42 lab=c}
C {lab_pin.sym} 920 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l44 lab=VSS}
T {half of M7} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=M12 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l45 lab=d}
C {lab_pin.sym} 520 420 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 520 480 0 1 {name=l47 lab=d}
C {lab_pin.sym} 520 450 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M13 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l49 lab=d}
C {lab_pin.sym} 920 420 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l51 lab=c}
C {lab_pin.sym} 920 450 0 1 {name=l52 lab=VDD}
T {c swings to a rail, so the inverter draws no crowbar} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=c}
C {lab_pin.sym} 1520 270 0 1 {name=l54 lab=OUT}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l57 lab=c}
C {lab_pin.sym} 1520 470 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1520 530 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 1520 500 0 1 {name=l60 lab=VDD}
T {output inverter, drives one hd gate} 1610 490 0 0 0.2 0.2 {}
T {no wire loads added: a, b, c and tail are short, and gate and junction capacitance dominates} -600 650 0 0 0.2 0.2 {}
