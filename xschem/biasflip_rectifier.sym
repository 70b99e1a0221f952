v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -220 90 -220 {}
L 4 -90 220 90 220 {}
L 4 -90 -220 -90 220 {}
L 4 90 -220 90 220 {}
L 7 -110 -180 -90 -180 {}
L 7 -110 -140 -90 -140 {}
L 7 -110 -100 -90 -100 {}
L 7 -110 -60 -90 -60 {}
L 7 -110 -20 -90 -20 {}
L 7 -110 20 -90 20 {}
L 7 -110 60 -90 60 {}
L 7 -110 100 -90 100 {}
L 7 -110 140 -90 140 {}
L 7 -110 180 -90 180 {}
L 7 90 -180 110 -180 {}
L 7 90 -140 110 -140 {}
L 7 90 -100 110 -100 {}
L 7 90 -60 110 -60 {}
B 5 -112.5 -182.5 -107.5 -177.5 {name=INP dir=inout}
B 5 -112.5 -142.5 -107.5 -137.5 {name=INN dir=inout}
B 5 -112.5 -102.5 -107.5 -97.5 {name=LX dir=inout}
B 5 107.5 -182.5 112.5 -177.5 {name=VSTORE dir=inout}
B 5 107.5 -142.5 112.5 -137.5 {name=VDD dir=inout}
B 5 107.5 -102.5 112.5 -97.5 {name=VSS dir=inout}
B 5 -112.5 -62.5 -107.5 -57.5 {name=CLK dir=in}
B 5 107.5 -62.5 112.5 -57.5 {name=CLK_REQ dir=out}
B 5 -112.5 -22.5 -107.5 -17.5 {name=CODE[3] dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=CODE[2] dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=CODE[1] dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=CODE[0] dir=in}
B 5 -112.5 137.5 -107.5 142.5 {name=EN dir=in}
B 5 -112.5 177.5 -107.5 182.5 {name=RST_N dir=in}
T {INP} -85 -185 0 0 0.15 0.15 {}
T {INN} -85 -145 0 0 0.15 0.15 {}
T {LX} -85 -105 0 0 0.15 0.15 {}
T {CLK} -85 -65 0 0 0.15 0.15 {}
T {CODE[3]} -85 -25 0 0 0.15 0.15 {}
T {CODE[2]} -85 15 0 0 0.15 0.15 {}
T {CODE[1]} -85 55 0 0 0.15 0.15 {}
T {CODE[0]} -85 95 0 0 0.15 0.15 {}
T {EN} -85 135 0 0 0.15 0.15 {}
T {RST_N} -85 175 0 0 0.15 0.15 {}
T {VSTORE} 85 -185 0 1 0.15 0.15 {}
T {VDD} 85 -145 0 1 0.15 0.15 {}
T {VSS} 85 -105 0 1 0.15 0.15 {}
T {CLK_REQ} 85 -65 0 1 0.15 0.15 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -85 -235 0 0 0.2 0.2 {}
