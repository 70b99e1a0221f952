* four flips at lags of +10, -20, +35 and +5 us from the crossings, ratios 0.6, 0.7, 0.5
* and 0.65, INN opening first on the first and third and LX on the others, and a fifth
* flip just after the two-cycle window. gate2 = 0 leaves out the third flip.
.param half=2.2222222m t0=300u
.param f0={t0 + 10u} f1={t0 + half - 20u} f2={t0 + 2*half + 35u} f3={t0 + 3*half + 5u}
.param f4={t0 + 4*half + 12u}

vdd vdd 0 1.8
vinn inn 0 0
vinp inp 0 pwl(0 1.2
+ {f0} 1.2 {f0 + 1.6u} -0.72 {f0 + 2u} -0.72 {f0 + 100u} -1.2
+ {f1} -1.2 {f1 + 1.6u} 0.84 {f1 + 2u} 0.84 {f1 + 100u} 1.2
+ {f2} 1.2 {f2 + 1.6u} -0.6 {f2 + 2u} -0.6 {f2 + 100u} -1.2
+ {f3} -1.2 {f3 + 1.6u} 0.78 {f3 + 2u} 0.78 {f3 + 100u} 1.2
+ {f4} 1.2 {f4 + 1.6u} -0.8)

* 30 uA into the storage for the first cycle of the window, 10 uA for the second,
* and more before it; 2 uA of supply for the first cycle, 4 uA after it
vst vstore 0 1.2
ichg 0 charge pwl(0 100u {f0 - 2u} 100u {f0 - 2u + 1n} 30u {f0 - 1u + 2*half} 30u {f0 - 1u + 2*half + 1n} 10u)
vist charge vstore 0
vidd vdd vdd_pin 0
idd vdd_pin 0 pwl(0 5u {f0 - 2u} 5u {f0 - 2u + 1n} 2u {f0 - 1u + 2*half} 2u {f0 - 1u + 2*half + 1n} 4u)

.subckt gates
von_lx on_lx 0 pwl(0 0
+ {f0} 0 {f0 + 1n} 1.8 {f0 + 10u} 1.8 {f0 + 10u + 1n} 0
+ {f1} 0 {f1 + 1n} 1.8 {f1 + 1.6u} 1.8 {f1 + 1.6u + 1n} 0
+ {f2} 0 {f2 + 1n} {gate2} {f2 + 10u} {gate2} {f2 + 10u + 1n} 0
+ {f3} 0 {f3 + 1n} 1.8 {f3 + 1.6u} 1.8 {f3 + 1.6u + 1n} 0
+ {f4} 0 {f4 + 1n} 1.8 {f4 + 10u} 1.8 {f4 + 10u + 1n} 0)
von_inn on_inn 0 pwl(0 0
+ {f0} 0 {f0 + 1n} 1.8 {f0 + 1.6u} 1.8 {f0 + 1.6u + 1n} 0
+ {f1} 0 {f1 + 1n} 1.8 {f1 + 10u} 1.8 {f1 + 10u + 1n} 0
+ {f2} 0 {f2 + 1n} {gate2} {f2 + 1.6u} {gate2} {f2 + 1.6u + 1n} 0
+ {f3} 0 {f3 + 1n} 1.8 {f3 + 10u} 1.8 {f3 + 10u + 1n} 0
+ {f4} 0 {f4 + 1n} 1.8 {f4 + 1.6u} 1.8 {f4 + 1.6u + 1n} 0)
.ends
xdut gates
