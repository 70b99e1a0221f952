bias-flip rectifier with EN low, storage current
.include build/xschem/biasflip_rectifier.spice
.param t0=300u polarity=1 code=8 en=0
.include tb/rectifier_bench.inc

.save v(vstore) i(vist) v(inp) v(inn)

.control
set num_threads=1
option method=gear
* KLU factors the sparse matrix about 1.5 times faster than the default solver here
option klu
tran 20n 9.25m 0 200n

* two harvester cycles from the first crossing; with no flip the bridge stays latched
* and the storage feeds RP through it
let power = v(vstore) * i(vist)
let cp_voltage = v(inp) - v(inn)
meas tran storage_avg avg i(vist) from=300u to=9.189m
meas tran power_avg avg power from=300u to=9.189m
let storage_current_ua = 1e6 * storage_avg
let storage_power_uw = 1e6 * power_avg
echo "storage_current_ua = $&storage_current_ua"
echo "storage_power_uw = $&storage_power_uw"
meas tran cp_min min cp_voltage from=300u to=9.189m
meas tran cp_max max cp_voltage from=300u to=9.189m
echo "cp_min_v = $&cp_min"
echo "cp_max_v = $&cp_max"
.endc
.end
