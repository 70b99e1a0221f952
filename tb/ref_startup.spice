reference start-up from a 0 V supply ramp

vsupply vdd 0 pwl(0 0 1m {vdd})

xref biasp biasn vdd 0 reference
vsense biasn biasn_load 0

* comparator loads, inputs parked near VSS
xcompp inp_park outp biasp vdd 0 comparator
xcompn inn_park outn biasn_load vdd 0 comparator
rparkp inp_park 0 10k
rparkn inn_park 0 10k

.save vsense#branch

.control
set num_threads=1
tran 0.2u 2m 0 1u uic

let ibias = abs(vsense#branch)
let ifinal = ibias[length(ibias) - 1]
let outside = abs(ibias - ifinal) gt 0.05 * ifinal

* last sample outside the band plus one maximum step, so overshoot counts too
let settle = 1e6 * (vecmax(time * outside) + 1u)

if ifinal gt 10n
  echo "settle_us = $&settle"
end
let ifinal_na = 1e9 * ifinal
echo "ibias_final_na = $&ifinal_na"
.endc
.end
