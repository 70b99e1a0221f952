reference start-up from a 0 V supply ramp

vsupply vdd 0 pwl(0 0 1m {vdd})

vidd vdd vdd_ref 0
xref biasp biasn bias_h vdd_ref 0 reference

* comparator loads, inputs parked near VSS
vsensep biasp biasp_load 0
vsensen biasn biasn_load 0
xcompp inp_park outp biasp_load vdd 0 comparator
xcompn inn_park outn biasn_load vdd 0 comparator
rparkp inp_park 0 10k
rparkn inn_park 0 10k

* hold-off load
* HOLD_CLR stays low through start-up and is raised at 2 ms, because IBIAS_H only flows while
* the hold-off capacitor is below VDD. Every start-up figure is taken before that step.
vclear clear_drive 0 pwl(0 0 2m 0 2.000005m {vdd})
rclear clear_drive hold_clr 1k
vsenseh bias_h bias_h_load 0
xhold hold_clr hold bias_h_load vdd 0 holdoff
xload hold 0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_1

.save vsensen#branch vsensep#branch vsenseh#branch vidd#branch

.control
set num_threads=1
tran 0.2u 2.05m 0 1u uic

let ibias = abs(vsensen#branch)
meas tran ifinal avg ibias from=1.95m to=2m
let outside = (abs(ibias - ifinal) gt 0.05 * ifinal) * (time lt 2m)

* counted from the end of the ramp, one maximum step added so an overshoot counts too
let settle = 1e6 * (vecmax(time * outside) + 1u - 1m)
if settle lt 0
  let settle = 0
end

if ifinal gt 10n
  echo "settle_us = $&settle"
end
let ifinal_na = 1e9 * ifinal
echo "ibias_final_na = $&ifinal_na"

* settled supply current including both sinks, idle and then with the capacitor cleared
let itotal = vidd#branch - vsensep#branch - vsensen#branch
meas tran idd avg itotal from=1.95m to=2m
meas tran idd_clear avg itotal from=2.04m to=2.05m
meas tran ih avg vsenseh#branch from=2.04m to=2.05m
let ih_na = 1e9 * ih
let idd_ua = 1e6 * idd
let idd_clear_ua = 1e6 * idd_clear
echo "ibias_h_na = $&ih_na"
echo "idd_ua = $&idd_ua"
echo "idd_clear_ua = $&idd_clear_ua"
.endc
.end
