* input: 20 uV/us up and down, 100 uV/us up, idle at -30 mV, sweep to VDD,
* 1.4 V with a kick to 2.2 V, then the four kicks at -5 mV and at 0.25 V
vin drive 0 pwl(0 -10m 400u -10m 1400u 10m 1500u 10m 2500u -10m 2600u -10m 2800u 10m
+ 2900u 10m 2910u -30m 3100u -30m 3110u 0.1 3400u {vdd} 3410u 1.4
+ 3500u 1.4 3500.01u 2.2 3500.2u 2.2 3500.21u 1.4 3520u 1.4 3520.01u -5m
+ 3540u -5m 3540.01u -0.8 3540.2u -0.8 3540.21u -5m
+ 3560u -5m 3560.01u 2.2 3560.2u 2.2 3560.21u -5m 3580u -5m 3580.01u 0.25
+ 3600u 0.25 3600.01u -0.8 3600.2u -0.8 3600.21u 0.25
+ 3620u 0.25 3620.01u 2.2 3620.2u 2.2 3620.21u 0.25 3640u 0.25)
rin drive in 10k

vidd vdd vdd_dut 0
xdut in out bias vdd_dut 0 comparator
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.save v(in) v(out) v(vdd) vidd#branch

.control
set num_threads=1
tran 0.1u 3640u 0 0.2u uic

meas tran vdd_level find v(vdd) at=300u
let vhalf = vdd_level / 2

* trip points on the slow ramps
meas tran t_up when v(out)=$&vhalf rise=1 from=400u to=1500u
meas tran t_down when v(out)=$&vhalf fall=1 from=1500u to=2600u
meas tran v_up find v(in) at=$&t_up
meas tran v_down find v(in) at=$&t_down
let trip_up = 1e3 * v_up
let trip_down = 1e3 * v_down
let offset = (trip_up + trip_down) / 2
echo "trip_up_mv = $&trip_up"
echo "trip_down_mv = $&trip_down"
echo "offset_mv = $&offset"

* delay on the fast ramp, from the input reaching the slow-ramp trip point
meas tran t_cross when v(in)=$&v_up rise=1 from=2600u to=2800u
meas tran t_out when v(out)=$&vhalf rise=1 from=2600u to=2900u
let delay = 1e6 * (t_out - t_cross)
echo "delay_us = $&delay"

* supply current below, just above and far above the trip point
meas tran idd_low avg vidd#branch from=3050u to=3100u
meas tran idd_near avg vidd#branch from=1450u to=1500u
meas tran idd_high avg vidd#branch from=3450u to=3500u
let idd = 1e6 * max(max(abs(idd_low), abs(idd_near)), abs(idd_high))
echo "idd_ua = $&idd"

* output over the sweep, at 1.4 V and through its kick to 2.2 V
meas tran out_min min v(out) from=3110u to=3520u
echo "out_high_min_v = $&out_min"

* recovery, from the end of each kick to the first sample back at the final level
* A case that never settles in its 20 us window reads about 1e6 us.
let low_off = v(out) gt (0.1 * vdd_level)
let high_off = v(out) lt (0.9 * vdd_level)

let window = (time gt 3540.21u) * (time lt 3560u)
let settled = window * (time gt vecmax(time * window * low_off))
let recovery_low_neg = vecmin(time * settled + 1 - settled) - 3540.21u

let window = (time gt 3560.21u) * (time lt 3580u)
let settled = window * (time gt vecmax(time * window * low_off))
let recovery_low_pos = vecmin(time * settled + 1 - settled) - 3560.21u

let window = (time gt 3600.21u) * (time lt 3620u)
let settled = window * (time gt vecmax(time * window * high_off))
let recovery_high_neg = vecmin(time * settled + 1 - settled) - 3600.21u

let window = (time gt 3620.21u) * (time lt 3640u)
let settled = window * (time gt vecmax(time * window * high_off))
let recovery_high_pos = vecmin(time * settled + 1 - settled) - 3620.21u

let recovery_low = max(recovery_low_neg, recovery_low_pos)
let recovery_high = max(recovery_high_neg, recovery_high_pos)
let recovery = 1e6 * max(recovery_low, recovery_high)
echo "recovery_us = $&recovery"
.endc
