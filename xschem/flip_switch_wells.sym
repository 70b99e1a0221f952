v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 100 70 100 {}
L 4 -70 -60 -70 100 {}
L 4 70 -60 70 100 {}
L 7 -90 -20 -70 -20 {}
T {BOOT} -65 -25 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
T {CS} -65 15 0 0 0.15 0.15 {}
L 7 70 -20 90 -20 {}
T {VSTORE} 65 -25 0 1 0.15 0.15 {}
L 7 70 20 90 20 {}
T {VSS} 65 15 0 1 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=BOOT dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=CS dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=VSTORE dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
L 7 -90 60 -70 60 {}
T {LX} -65 55 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=LX dir=inout}
L 7 70 60 90 60 {}
T {INN} 65 55 0 1 0.15 0.15 {}
B 5 87.5 57.5 92.5 62.5 {name=INN dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -65 -75 0 0 0.2 0.2 {}
