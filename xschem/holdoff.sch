v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=HOLD_CLR}
C {opin.sym} -600 -360 0 0 {name=p2 lab=HOLD}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
T {hold-off, IBIAS ramps C1 and a starved Schmitt inverter drops HOLD} -600 -520 0 0 0.3 0.3 {}
T {timing capacitor and clear} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=VSS}
T {about 1 pF, 100 nA reaches the 0.9 V trip in 9 us} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l3 lab=HOLD_CLR}
C {lab_pin.sym} 520 -130 0 1 {name=l4 lab=IBIAS}
C {lab_pin.sym} 520 -70 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l6 lab=VSS}
T {clears C1 in about 25 ns, L 0.5 keeps its leakage low when hot} 610 -110 0 0 0.2 0.2 {}
T {Schmitt inverter} -600 40 0 0 0.2 0.2 {}
T {the feedback drains go to ps and ns rather than the rails, so every path from VDD to VSS} -600 65 0 0 0.2 0.2 {}
T {passes both starve devices while C1 ramps slowly through the trip} -600 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPS L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=ps}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=VDD}
T {starve, L 8 holds the crossing current near 1.5 uA} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 350 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=ps}
C {lab_pin.sym} 20 380 0 1 {name=l13 lab=pm}
C {lab_pin.sym} 20 350 0 1 {name=l14 lab=VDD}
T {minimum width, L 1 like the n pair, MPS sets the pull-up} 110 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 20 470 0 1 {name=l16 lab=pm}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=HOLD}
C {lab_pin.sym} 20 500 0 1 {name=l18 lab=VDD}
T {matched to MP1} 110 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 20 620 0 1 {name=l20 lab=HOLD}
C {lab_pin.sym} 20 680 0 1 {name=l21 lab=nm}
C {lab_pin.sym} 20 650 0 1 {name=l22 lab=VSS}
T {L 1 puts the upper trip near 0.9 V} 110 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 20 770 0 1 {name=l24 lab=nm}
C {lab_pin.sym} 20 830 0 1 {name=l25 lab=ns}
C {lab_pin.sym} 20 800 0 1 {name=l26 lab=VSS}
T {matched to MN2} 110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MNS L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 950 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 920 0 1 {name=l28 lab=ns}
C {lab_pin.sym} 20 980 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 950 0 1 {name=l30 lab=VSS}
T {starve, L 8 lifts the upper trip from 0.75 V to 0.9 V} 110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=MNF L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 650 0 0 {name=l31 lab=HOLD}
C {lab_pin.sym} 720 620 0 1 {name=l32 lab=ps}
C {lab_pin.sym} 720 680 0 1 {name=l33 lab=nm}
C {lab_pin.sym} 720 650 0 1 {name=l34 lab=VSS}
T {holds nm up while HOLD is high, L 0.5 against L 1 gives 0.5 V of hysteresis} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPF L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 720 370 0 1 {name=l36 lab=pm}
C {lab_pin.sym} 720 430 0 1 {name=l37 lab=ns}
C {lab_pin.sym} 720 400 0 1 {name=l38 lab=VDD}
T {holds pm down while HOLD is low, lower trip near 0.35 V} 810 390 0 0 0.2 0.2 {}
T {wire load on HOLD, about 10 fF to the sequencer} -600 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CW1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l39 lab=HOLD}
C {lab_pin.sym} 0 1230 0 1 {name=l40 lab=VSS}
