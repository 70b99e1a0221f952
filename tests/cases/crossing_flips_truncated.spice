crossing flip counts on a record that ends before the last crossing's aftermath
.include crossing_flips_waves.inc

.control
tran 20n 7.1m 0 2u
let t0 = 300u
let crossings = 4
let first_checked = 2
.endc

.include ../../scripts/crossing_flips.inc
.end
