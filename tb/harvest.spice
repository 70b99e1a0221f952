bias-flip rectifier harvesting from the bench harvester
.include build/xschem/biasflip_rectifier.spice
.param t0=300u polarity=1 code=8 en=1
.include tb/rectifier_bench.inc

.save v(inp) v(inn) v(vdd) v(vstore) v(xdut.on_lx) v(xdut.on_inn) i(vist) i(vidd)

.control
set num_threads=1

* CP couples INP and INN tightly while their common mode sits on a few pF of pads and
* junctions, and the trapezoidal rule rings on that node at every step
option method=gear
* KLU factors the sparse matrix about 1.5 times faster than the default solver here
option klu
tran 20n 9.25m 0 200n
.endc

.include scripts/harvest_figures.inc
.end
