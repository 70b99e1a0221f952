controller supply current between flips, for the real-number model
.include build/xschem/biasflip_rectifier.spice
.param t0=300u polarity=1 code=8 en=1
.include tb/rectifier_bench.inc

.save i(vidd)

.control
set num_threads=1
option method=gear
* KLU factors the sparse matrix about 1.5 times faster than the default solver here
option klu
tran 20n 150u 0 200n
meas tran supply_avg avg i(vidd) from=100u to=150u
let supply_ua = 1e6 * supply_avg
echo "supply_ua = $&supply_ua"
.endc
.end
