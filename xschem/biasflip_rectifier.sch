v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=INN}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=LX}
C {iopin.sym} -900 -480 0 0 {name=p4 lab=VSTORE}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=VSS}
C {ipin.sym} -900 -360 0 0 {name=p7 lab=CLK}
C {opin.sym} -900 -320 0 0 {name=p8 lab=CLK_REQ}
C {ipin.sym} -900 -280 0 0 {name=p9 lab=CODE[3]}
C {ipin.sym} -900 -240 0 0 {name=p10 lab=CODE[2]}
C {ipin.sym} -900 -200 0 0 {name=p11 lab=CODE[1]}
C {ipin.sym} -900 -160 0 0 {name=p12 lab=CODE[0]}
C {ipin.sym} -900 -120 0 0 {name=p13 lab=EN}
C {ipin.sym} -900 -80 0 0 {name=p14 lab=RST_N}
C {bridge.sym} 0 -400 0 0 {name=xbridge}
C {lab_pin.sym} -80 -420 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -80 -380 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 80 -420 0 1 {name=l3 lab=VSTORE}
C {lab_pin.sym} 80 -380 0 1 {name=l4 lab=VSS}
T {latches on VSTORE, each leg is its comparator's sense resistor} -90 -570 0 0 0.2 0.2 {}
C {flip_switch.sym} 500 -400 0 0 {name=xswitch}
C {lab_pin.sym} 410 -460 0 0 {name=l5 lab=LX}
C {lab_pin.sym} 410 -420 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 410 -380 0 0 {name=l7 lab=ON_LX}
C {lab_pin.sym} 410 -340 0 0 {name=l8 lab=ON_INN}
C {lab_pin.sym} 590 -440 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 590 -400 0 1 {name=l10 lab=VSTORE}
C {lab_pin.sym} 590 -360 0 1 {name=l11 lab=VSS}
T {bootstrapped back-to-back lvt switch, LX clamps and snubber} 410 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 590 -320 0 1 {name=l66 lab=SW_CS}
C {lab_pin.sym} 590 -280 0 1 {name=l67 lab=SW_BOOT}
C {flip_switch_wells.sym} 800 -400 0 0 {name=xswitch_wells}
C {lab_pin.sym} 710 -420 0 0 {name=l68 lab=SW_BOOT}
C {lab_pin.sym} 710 -380 0 0 {name=l69 lab=SW_CS}
C {lab_pin.sym} 890 -420 0 1 {name=l70 lab=VSTORE}
C {lab_pin.sym} 890 -380 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 710 -340 0 0 {name=l72 lab=LX}
C {lab_pin.sym} 890 -340 0 1 {name=l73 lab=INN}
T {well junctions of the switch's deep n-wells} 710 -500 0 0 0.2 0.2 {}
C {comparator.sym} 0 0 0 0 {name=xdetp}
C {lab_pin.sym} -90 -40 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 90 -40 0 1 {name=l13 lab=DET_P}
C {lab_pin.sym} -90 0 0 0 {name=l14 lab=IBIAS_P}
C {lab_pin.sym} 90 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 90 40 0 1 {name=l16 lab=VSS}
T {watches the INP leg} -90 -170 0 0 0.2 0.2 {}
C {comparator.sym} 500 0 0 0 {name=xdetn}
C {lab_pin.sym} 410 -40 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 590 -40 0 1 {name=l18 lab=DET_N}
C {lab_pin.sym} 410 0 0 0 {name=l19 lab=IBIAS_N}
C {lab_pin.sym} 590 0 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 590 40 0 1 {name=l21 lab=VSS}
T {watches the INN leg} 410 -170 0 0 0.2 0.2 {}
C {reference.sym} 0 400 0 0 {name=xref}
C {lab_pin.sym} 90 360 0 1 {name=l22 lab=IBIAS_P}
C {lab_pin.sym} 90 400 0 1 {name=l23 lab=IBIAS_N}
C {lab_pin.sym} 90 440 0 1 {name=l24 lab=IBIAS_H}
C {lab_pin.sym} -90 380 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -90 420 0 0 {name=l26 lab=VSS}
T {about 100 nA a branch} -90 230 0 0 0.2 0.2 {}
C {holdoff.sym} 500 400 0 0 {name=xhold}
C {lab_pin.sym} 410 360 0 0 {name=l27 lab=HOLD_CLR}
C {lab_pin.sym} 590 360 0 1 {name=l28 lab=HOLD}
C {lab_pin.sym} 410 400 0 0 {name=l29 lab=IBIAS_H}
C {lab_pin.sym} 590 400 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 590 440 0 1 {name=l31 lab=VSS}
T {blanks both comparators after each flip} 410 230 0 0 0.2 0.2 {}
C {flip_sequencer.sym} 1100 0 0 0 {name=xseq}
C {lab_pin.sym} 990 -180 0 0 {name=l32 lab=DET_P}
C {lab_pin.sym} 990 -140 0 0 {name=l33 lab=DET_N}
C {lab_pin.sym} 990 -100 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 990 -60 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 990 -20 0 0 {name=l36 lab=CODE[3]}
C {lab_pin.sym} 990 20 0 0 {name=l37 lab=CODE[2]}
C {lab_pin.sym} 990 60 0 0 {name=l38 lab=CODE[1]}
C {lab_pin.sym} 990 100 0 0 {name=l39 lab=CODE[0]}
C {lab_pin.sym} 990 140 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 990 180 0 0 {name=l41 lab=RST_N}
C {lab_pin.sym} 1210 -180 0 1 {name=l42 lab=ON_LX}
C {lab_pin.sym} 1210 -140 0 1 {name=l43 lab=ON_INN}
C {lab_pin.sym} 1210 -100 0 1 {name=l44 lab=HOLD_CLR}
C {lab_pin.sym} 1210 -60 0 1 {name=l45 lab=CLK_REQ}
C {lab_pin.sym} 1210 -20 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1210 20 0 1 {name=l47 lab=VSS}
T {synthesised from rtl/flip_sequencer.sv onto sky130_fd_sc_hd} 1010 -170 0 0 0.2 0.2 {}
T {estimated wire loads, 10 fF on each net between the blocks} -900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 800 0 0 {name=CW1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 770 0 0 {name=l48 lab=DET_P}
C {lab_pin.sym} -900 830 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 800 0 0 {name=CW2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 770 0 0 {name=l50 lab=DET_N}
C {lab_pin.sym} -750 830 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 800 0 0 {name=CW3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 770 0 0 {name=l52 lab=ON_LX}
C {lab_pin.sym} -600 830 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 800 0 0 {name=CW4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 770 0 0 {name=l54 lab=ON_INN}
C {lab_pin.sym} -450 830 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 800 0 0 {name=CW5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 770 0 0 {name=l56 lab=HOLD}
C {lab_pin.sym} -300 830 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 800 0 0 {name=CW6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 770 0 0 {name=l58 lab=HOLD_CLR}
C {lab_pin.sym} -150 830 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CW7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l60 lab=IBIAS_P}
C {lab_pin.sym} 0 830 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 800 0 0 {name=CW8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l62 lab=IBIAS_N}
C {lab_pin.sym} 150 830 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CW9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l64 lab=IBIAS_H}
C {lab_pin.sym} 300 830 0 0 {name=l65 lab=VSS}
