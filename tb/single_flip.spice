bias-flip rectifier around one crossing
.include build/xschem/biasflip_rectifier.spice
.param t0=200u polarity=1 code=8 en=1 rst_peak=0 rst_low=2u
.include tb/rectifier_bench.inc

* Reset at the ring's peak, when CP's voltage passes zero with the switch closed. The
* trip latches on its own capacitor and pulls RST_N down through 10 Ohm against the
* bench's 1 kOhm for rst_low.
Btrip 0 trip i = {rst_peak}*1e-4*(0.5 + 0.5*tanh(30*(v(xdut.on_lx) - {vdd/2})))
+ *(0.5 + 0.5*tanh(100*{polarity}*(v(inn) - v(inp))))*(v(trip) < 1)
Ctrip trip 0 1p
Rtrip trip 0 1g
Btimer 0 timer i = 1e-6*(0.5 + 0.5*tanh(30*(v(trip) - 0.5)))*(v(timer) < 10)
Ctimer timer 0 1p
Rtimer timer 0 1g
Brst rst_n 0 i = 0.1*v(rst_n)*(0.5 + 0.5*tanh(30*(v(trip) - 0.5)))
+ *(0.5 - 0.5*tanh(30*(v(timer) - {1e6*rst_low})))

.save v(inp) v(inn) v(lx) v(vdd) v(xdut.on_lx) v(xdut.on_inn) v(xdut.det_p) v(xdut.det_n) v(xdut.hold)
+ v(xdut.sw_cs) v(xdut.sw_boot) v(xdut.xswitch.glx) v(xdut.xswitch.ginn) v(vstore_pin) i(lx) i(vist)

.control
set num_threads=1

* CP couples INP and INN tightly while their common mode sits on a few pF of pads and
* junctions, and the trapezoidal rule rings on that node at every step
option method=gear
* KLU factors the sparse matrix about 1.5 times faster than the default solver here
option klu
tran 20n 500u 0 200n
.endc

.include scripts/single_flip_figures.inc
.end
