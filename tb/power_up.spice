bias-flip rectifier powered up while the harvester runs
.include build/xschem/biasflip_rectifier.spice
.param t0=300u polarity=1 code=8 en=1
.param supply_ramp=10u reset_delay=20u
.include tb/rectifier_bench.inc

* The shared bench holds VDD at its level and releases reset at 20 us. Its sources are
* turned into ramps by alter in the control block, so that the bench itself stays as the
* other decks use it. These two sources only carry the deck's parameters there.
* The pilot keeps the step near 50 ps while DET_P, DET_N or HOLD is between the rails,
* which is the whole ramp and the comparators' start-up, so the ramp is kept at 10 us.
Vsetting_ramp setting_ramp 0 {supply_ramp}
Vsetting_reset setting_reset 0 {reset_delay}

.save v(inp) v(inn) v(vdd) v(rst_n) v(xdut.on_lx) v(xdut.on_inn) v(xdut.ibias_p)

.control
set num_threads=1

* supply ramp from 0 V, reset released reset_delay after it ends
let level = @vdd[dc]
let ramp = @vsetting_ramp[dc]
let release = ramp + @vsetting_reset[dc]
let release_end = release + 5n
alter @vdd[pwl] = [ 0 0 $&ramp $&level ]
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end $&level ]

option method=gear
* KLU is left out here: with it the VDD ramp stopped at 0.33 us with "timestep too small"
tran 20n 5.1m 0 200n

let t0 = 300u
let crossings = 3
let first_checked = 2

* reset release, and when the comparators' bias line comes within 1 % of its final level
let points = length(time)
let vdd_final = v(vdd)[points - 1]
let reset_level = vdd_final / 2
meas tran reset_release when v(rst_n)=$&reset_level rise=1
let bias_final = v(xdut.ibias_p)[points - 1]
let away = abs(v(xdut.ibias_p) - bias_final) gt 0.01 * abs(bias_final)
let bias_settle = vecmax(time * away)
let reset_us = 1e6 * reset_release
let bias_settle_us = 1e6 * bias_settle
echo "reset_release_us = $&reset_us"
echo "bias_settle_us = $&bias_settle_us"
.endc

.include scripts/crossing_flips.inc
.end
