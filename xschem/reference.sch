v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IBIAS_P}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=IBIAS_N}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=IBIAS_H}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
T {beta multiplier, weak inversion, about 100 nA a branch} -600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {lvt W 8 L 16: low start voltage, long against supply change} 110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M2 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 520 -330 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l7 lab=vp}
C {lab_pin.sym} 520 -300 0 1 {name=l8 lab=VDD}
T {matched to M1} 610 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M3 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 20 -180 0 1 {name=l10 lab=vn}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {lvt cascode, holds n1 near 0.15 V} 110 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {unit, W/L 0.5 keeps 100 nA in weak inversion} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=M5 L=4 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l17 lab=vn}
C {lab_pin.sym} 520 -180 0 1 {name=l18 lab=vp}
C {lab_pin.sym} 520 -120 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 520 -150 0 1 {name=l20 lab=VSS}
T {8 x M3} 610 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 L=8 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=vn}
C {lab_pin.sym} 520 -30 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=vs}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
T {8 x M4: n UT ln 8 across R1 to R5} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 200 0 0 {name=R1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 1 {name=l25 lab=vs}
C {lab_pin.sym} 500 230 0 1 {name=l26 lab=r1}
C {lab_pin.sym} 480 200 0 0 {name=l27 lab=VSS}
T {5 x L 150: about 750 kOhm, 100 nA} 610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 200 0 0 {name=R2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 1 {name=l28 lab=r1}
C {lab_pin.sym} 700 230 0 1 {name=l29 lab=r2}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=R3 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 1 {name=l31 lab=r2}
C {lab_pin.sym} 900 230 0 1 {name=l32 lab=r3}
C {lab_pin.sym} 880 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 200 0 0 {name=R4 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 1 {name=l34 lab=r3}
C {lab_pin.sym} 1100 230 0 1 {name=l35 lab=r4}
C {lab_pin.sym} 1080 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=R5 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 1 {name=l37 lab=r4}
C {lab_pin.sym} 1300 230 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l39 lab=VSS}
T {start-up: x is held high by C1 while the supply ramps, and M7 (degenerated) against M11 keeps it} -600 320 0 0 0.2 0.2 {}
T {high until the core current nears its final value. running, x sits at VSS and M11 draws about 3 nA} -600 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M7 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 1420 -180 0 1 {name=l41 lab=y}
C {lab_pin.sym} 1420 -120 0 1 {name=l42 lab=vs}
C {lab_pin.sym} 1420 -150 0 1 {name=l43 lab=VSS}
T {1/32 of M6, about 3 nA when running} 1510 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M8 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l44 lab=y}
C {lab_pin.sym} 1420 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l46 lab=y}
C {lab_pin.sym} 1420 -300 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l48 lab=y}
C {lab_pin.sym} 1820 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 -270 0 1 {name=l50 lab=x}
C {lab_pin.sym} 1820 -300 0 1 {name=l51 lab=VDD}
T {mirrors M7 onto x} 1910 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -450 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l52 lab=x}
C {lab_pin.sym} 1820 -480 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1820 -420 0 1 {name=l54 lab=vn}
C {lab_pin.sym} 1820 -450 0 1 {name=l55 lab=VSS}
T {lvt injector, off once x falls} 1910 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l56 lab=vn}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=x}
C {lab_pin.sym} 1820 30 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l59 lab=VSS}
T {1/8 of M4: wins over M9 only near full current} 1910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -150 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -180 0 1 {name=l60 lab=x}
C {lab_pin.sym} 2200 -120 0 1 {name=l61 lab=VDD}
T {about 130 fF, couples x up with the supply} 2310 -160 0 0 0.2 0.2 {}
T {outputs: cascoded copies of M3 and M4, each sinks about 100 nA} -600 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=M12 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l62 lab=vn}
C {lab_pin.sym} 20 620 0 1 {name=l63 lab=IBIAS_P}
C {lab_pin.sym} 20 680 0 1 {name=l64 lab=op}
C {lab_pin.sym} 20 650 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=vn}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=op}
C {lab_pin.sym} 20 830 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l69 lab=VSS}
T {copy of M4, same drain voltage through M12} 110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 650 0 0 {name=M14 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 650 0 0 {name=l70 lab=vn}
C {lab_pin.sym} 520 620 0 1 {name=l71 lab=IBIAS_N}
C {lab_pin.sym} 520 680 0 1 {name=l72 lab=on}
C {lab_pin.sym} 520 650 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M15 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l74 lab=vn}
C {lab_pin.sym} 520 770 0 1 {name=l75 lab=on}
C {lab_pin.sym} 520 830 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l77 lab=VSS}
T {copy of M4} 610 790 0 0 0.2 0.2 {}
T {hold-off output, a copy of M2 that sources about 100 nA until its load reaches VDD} -600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M16 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=vp}
C {lab_pin.sym} 20 1070 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l80 lab=IBIAS_H}
C {lab_pin.sym} 20 1100 0 1 {name=l81 lab=VDD}
T {matched to M2, L 16 keeps the current flat while the hold-off capacitor charges} 110 1090 0 0 0.2 0.2 {}
T {no wire loads added: gate capacitance of M3 to M15 (about 1 pF on vn) dominates every node} -600 1250 0 0 0.2 0.2 {}
