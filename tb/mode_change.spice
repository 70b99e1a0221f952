bias-flip rectifier with EN dropped and raised again after a crossing
.include build/xschem/biasflip_rectifier.spice
.param t0=200u polarity=1 code=8 en=1
.param en_fall=220.7u en_low=50u
.include tb/rectifier_bench.inc

* The shared bench holds EN at its level. Its source is turned into a pulse by alter in
* the control block, so that the bench itself stays as the other decks use it. These two
* sources only carry the deck's parameters there.
Vsetting_fall setting_fall 0 {en_fall}
Vsetting_low setting_low 0 {en_low}

.save v(inp) v(inn) v(vdd) v(en) v(clk_req) v(xdut.hold) v(xdut.on_lx) v(xdut.on_inn)

.control
set num_threads=1

* EN low from en_fall for en_low, with the bench's 5 ns edges
let level = @ven[dc]
let fall = @vsetting_fall[dc]
let fall_end = fall + 5n
let rise = fall + @vsetting_low[dc]
let rise_end = rise + 5n
alter @ven[pwl] = [ 0 $&level $&fall $&level $&fall_end 0 $&rise 0 $&rise_end $&level ]

option method=gear
* KLU factors the sparse matrix about 1.5 times faster than the default solver here
option klu
tran 20n 5m 0 200n

let t0 = 200u
let crossings = 3
let first_checked = 2
.endc

.include scripts/en_fall_state.inc
.include scripts/crossing_flips.inc
.end
