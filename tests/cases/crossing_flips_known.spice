crossing flip counts on known waveforms
.include crossing_flips_waves.inc

.control
tran 20n 7.3m 0 2u
let t0 = 300u
let crossings = 4
let first_checked = 2
.endc

.include ../../scripts/crossing_flips.inc
.end
