bias-flip rectifier around one crossing
.include build/xschem/biasflip_rectifier.spice
.param t0=200u polarity=1 code=8 en=1
.include tb/rectifier_bench.inc

.save v(inp) v(inn) v(lx) v(vdd) v(xdut.on_lx) v(xdut.on_inn) v(xdut.det_p) v(xdut.det_n) v(xdut.hold)
+ v(xdut.sw_cs) v(xdut.sw_boot) v(xdut.xswitch.glx) v(xdut.xswitch.ginn)

.control
set num_threads=1

* CP couples INP and INN tightly while their common mode sits on a few pF of pads and
* junctions, and the trapezoidal rule rings on that node at every step
option method=gear
tran 20n 500u 0 200n
.endc

.include scripts/single_flip_figures.inc
.end
