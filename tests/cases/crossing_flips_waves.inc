* closings around four crossings from t0: ON_INN alone 50 us after the first, flips at -20 us
* from the second (ratio 0.6, INN opening first), +35 us from the third (0.7, LX first),
* a second flip 600 us after the third (0.5, INN first) and +5 us from the fourth (0.65, LX
* first). VDD ramps from 0 V, so levels must come from its end.
.param half=2.2222222m t0=300u
.param f0={t0 + 50u} f1={t0 + half - 20u} f2={t0 + 2*half + 35u} f3={t0 + 2*half + 600u}
.param f4={t0 + 3*half + 5u}

vdd vdd 0 pwl(0 0 100u 1.8)
vinn inn 0 0
vinp inp 0 pwl(0 1.2
+ {f1} 1.2 {f1 + 1.6u} -0.72 {f1 + 2u} -0.72 {f1 + 100u} -1.2
+ {f2} -1.2 {f2 + 1.6u} 0.84 {f2 + 2u} 0.84 {f2 + 100u} 1.2
+ {f3} 1.2 {f3 + 1.6u} -0.6 {f3 + 2u} -0.6 {f3 + 100u} -1.2
+ {f4} -1.2 {f4 + 1.6u} 0.78 {f4 + 2u} 0.78 {f4 + 100u} 1.2)

.subckt gates
von_lx on_lx 0 pwl(0 0
+ {f1} 0 {f1 + 1n} 1.8 {f1 + 10u} 1.8 {f1 + 10u + 1n} 0
+ {f2} 0 {f2 + 1n} 1.8 {f2 + 1.6u} 1.8 {f2 + 1.6u + 1n} 0
+ {f3} 0 {f3 + 1n} 1.8 {f3 + 10u} 1.8 {f3 + 10u + 1n} 0
+ {f4} 0 {f4 + 1n} 1.8 {f4 + 1.6u} 1.8 {f4 + 1.6u + 1n} 0)
von_inn on_inn 0 pwl(0 0
+ {f0} 0 {f0 + 1n} 1.8 {f0 + 3u} 1.8 {f0 + 3u + 1n} 0
+ {f1} 0 {f1 + 1n} 1.8 {f1 + 1.6u} 1.8 {f1 + 1.6u + 1n} 0
+ {f2} 0 {f2 + 1n} 1.8 {f2 + 10u} 1.8 {f2 + 10u + 1n} 0
+ {f3} 0 {f3 + 1n} 1.8 {f3 + 1.6u} 1.8 {f3 + 1.6u + 1n} 0
+ {f4} 0 {f4 + 1n} 1.8 {f4 + 10u} 1.8 {f4 + 10u + 1n} 0)
.ends
xdut gates
