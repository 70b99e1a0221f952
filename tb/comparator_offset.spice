comparator trip points, offset, delay and idle current

vsupply vdd 0 pwl(0 0 20u {vdd})

xref biasp biasn vdd 0 reference

* second comparator on the other reference output, input parked
xcompp inp_park outp biasp vdd 0 comparator
rpark inp_park 0 10k

* input: settle, slow up and down at 20 uV/us, fast up at 100 uV/us,
* then idle at -30 mV, a sweep from 0.1 V to VDD, and idle at 1.2 V
vin drive 0 pwl(0 -10m 400u -10m 1400u 10m 1500u 10m 2500u -10m 2600u -10m 2800u 10m
+ 2900u 10m 2910u -30m 3100u -30m 3110u 0.1 3400u {vdd} 3410u 1.2 3600u 1.2)
rin drive in 10k

vidd vdd vdd_dut 0
xdut in out biasn vdd_dut 0 comparator
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.save v(in) v(out) v(vdd) vidd#branch

.control
set num_threads=1
tran 0.1u 3600u 0 0.5u uic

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

* idle supply current, the larger of the two input levels
meas tran idd_low avg vidd#branch from=3050u to=3100u
meas tran idd_high avg vidd#branch from=3500u to=3600u
let idd = 1e6 * max(abs(idd_low), abs(idd_high))
echo "idd_ua = $&idd"

* output level while the input sweeps from 0.1 V to VDD
meas tran out_min min v(out) from=3110u to=3600u
echo "out_high_min_v = $&out_min"
.endc
.end
