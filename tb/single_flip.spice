bias-flip rectifier single-flip bench
.include build/xschem/biasflip_rectifier.spice
.param t0=200u
.include tb/rectifier_bench.inc

.save v(inp) v(inn) v(xdut.sw_on) v(xdut.det_p) v(xdut.det_n)
.tran 1u 500u 0 2u
.control
run
set filetype=binary
let sw_on = v(xdut.sw_on)
let det_p = v(xdut.det_p)
let det_n = v(xdut.det_n)
write single_flip.raw v(inp) v(inn) sw_on det_p det_n
.endc
.end
