v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VSTORE dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} -55 -55 0 0 0.2 0.2 {}
T {INP} -55 -25 0 0 0.15 0.15 {}
T {INN} -55 15 0 0 0.15 0.15 {}
T {VSTORE} 55 -25 0 1 0.15 0.15 {}
T {VSS} 55 15 0 1 0.15 0.15 {}
