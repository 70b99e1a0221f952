bias-flip rectifier harvest bench
.include build/xschem/biasflip_rectifier.spice
.param t0=300u polarity=1
.include tb/rectifier_bench.inc

.save v(inp) v(inn) v(xdut.sw_on) v(vstore) i(vist) i(vidd)
.tran 1u 9.25m 0 5u
.control
run
set filetype=binary
let sw_on = v(xdut.sw_on)
write harvest.raw v(inp) v(inn) sw_on v(vstore) i(vist) i(vidd)
.endc
.end
