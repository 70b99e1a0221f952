v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 -70 140 70 140 {}
L 4 -70 -100 -70 140 {}
L 4 70 -100 70 140 {}
L 7 -90 -60 -70 -60 {}
T {LX} -65 -65 0 0 0.15 0.15 {}
L 7 -90 -20 -70 -20 {}
T {INN} -65 -25 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
T {ON_LX} -65 15 0 0 0.15 0.15 {}
L 7 -90 60 -70 60 {}
T {ON_INN} -65 55 0 0 0.15 0.15 {}
L 7 70 -40 90 -40 {}
T {VDD} 65 -45 0 1 0.15 0.15 {}
L 7 70 0 90 0 {}
T {VSTORE} 65 -5 0 1 0.15 0.15 {}
L 7 70 40 90 40 {}
T {VSS} 65 35 0 1 0.15 0.15 {}
L 7 70 80 90 80 {}
T {CS} 65 75 0 1 0.15 0.15 {}
L 7 70 120 90 120 {}
T {BOOT} 65 115 0 1 0.15 0.15 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=LX dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INN dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=ON_LX dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=ON_INN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=VDD dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=VSTORE dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=VSS dir=inout}
B 5 87.5 77.5 92.5 82.5 {name=CS dir=inout}
B 5 87.5 117.5 92.5 122.5 {name=BOOT dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -65 -115 0 0 0.2 0.2 {}
