LX clamps of flip_switch with the switch off: drop at 26 mA and off leakage
.include build/xschem/flip_switch_wells.spice

vsup vdd 0 {vdd}
vst vstore 0 {vstore}
vist vstore vstore_pin 0
von_lx on_lx 0 0
von_inn on_inn 0 0
vinn inn_src 0 0
vinnm inn_src inn 0
ilx 0 lx 0
vlx lx_src 0 0
vlxm lx_src lx_m 0
rlx lx_m lx 1e12

xdut lx inn on_lx on_inn vdd vstore_pin 0 cs boot flip_switch
xwells boot cs vstore_pin 0 lx inn flip_switch_wells

.control
set num_threads=1

* 26 mA into LX, then out of it
alter ilx dc=26m
op
let high_v = v(lx) - v(vstore)
echo "clamp_high_v = $&high_v"
alter ilx dc=-26m
op
let low_v = -v(lx)
echo "clamp_low_v = $&low_v"

* off leakage, VSTORE at 1.4 V: LX and INN at 1.4 V, where both switch devices
* leak alike into CS, so MCLL carries the difference of the two terminal currents
alter ilx dc=0
alter rlx 1
alter vst dc=1.4
alter vlx dc=1.4
alter vinn dc=1.4
op
let low_leak = 1e9 * abs(i(vlxm) - i(vinnm))
echo "clamp_low_leak_na = $&low_leak"

* LX and INN at 0 V: MCLH alone, read at VSTORE
alter vlx dc=0
alter vinn dc=0
op
let high_leak = 1e9 * abs(i(vist))
echo "clamp_high_leak_na = $&high_leak"
.endc
.end
