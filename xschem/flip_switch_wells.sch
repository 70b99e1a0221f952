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
T {well junctions of flip_switch that Magic does not extract. It extracts each well's capacitance, so only conduction is modelled here} -600 -560 0 0 0.3 0.3 {}
T {BOOT, VSTORE, LX and INN are unused: the ports stay so the top schematic is unchanged} -600 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=400 perim=80 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=VSS}
T {switch deep n-well, tied to CS, to the substrate. Conducts only if CS falls a diode drop below VSS. 400 um2 of the 25,400 um2 drawn, so its capacitance, already extracted, is counted twice for under 2 %} 110 -10 0 0 0.2 0.2 {}
T {not entered: the p-well to deep n-well junction, shorted by the tie; the MCLH deep n-well on VSTORE, which never falls below VSS; the MCLH p-well on LX to that well, whose pw2dn model stalls ngspice in forward bias and would only help the clamp} 110 90 0 0 0.2 0.2 {}
T {no npn_05v5 for the drains: with the deep n-well on CS the vertical NPN under each drain has its collector on its base and no gain. What is left is the n+ drain to p-well junction, which ad and pd of each switch device already model, so units here would count it twice. Diode-connected, the 60 units drew about an eighth of the drain junction's current at 0.7 V} 110 180 0 0 0.2 0.2 {}
