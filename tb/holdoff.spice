hold-off timing and idle current

vsupply vdd 0 pwl(0 0 20u {vdd})

xref biasp biasn bias_h vdd 0 reference
xcompp inp_park outp biasp vdd 0 comparator
xcompn inn_park outn biasn vdd 0 comparator
rparkp inp_park 0 10k
rparkn inn_park 0 10k

* HOLD_CLR pulses of 0.8 us and 2.3 us
vclear clear_drive 0 pwl(0 0 300u 0 300.005u {vdd} 300.8u {vdd} 300.805u 0
+ 360u 0 360.005u {vdd} 362.3u {vdd} 362.305u 0)
rclear clear_drive clear_in 1k
xclear clear_in 0 0 vdd vdd hold_clr sky130_fd_sc_hd__buf_1

vidd vdd vdd_hold 0
xdut hold_clr hold bias_h vdd_hold 0 holdoff
xload hold 0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_1

.save v(hold_clr) v(hold) vidd#branch

.control
set num_threads=1
tran 10n 480u 0 0.05u uic

meas tran vdd_level find v(hold_clr) at=300.5u
let vhalf = vdd_level / 2
let t1 = 300u
let t2 = 360u

* edges of each pulse
meas tran clear_rise1 when v(hold_clr)=$&vhalf rise=1 from=$&t1
meas tran clear_fall1 when v(hold_clr)=$&vhalf fall=1 from=$&t1
meas tran clear_rise2 when v(hold_clr)=$&vhalf rise=1 from=$&t2
meas tran clear_fall2 when v(hold_clr)=$&vhalf fall=1 from=$&t2
meas tran hold_rise1 when v(hold)=$&vhalf rise=1 from=$&t1
meas tran hold_rise2 when v(hold)=$&vhalf rise=1 from=$&t2
meas tran hold_fall1 when v(hold)=$&vhalf fall=1 from=$&t1
meas tran hold_fall2 when v(hold)=$&vhalf fall=1 from=$&t2

* HOLD must be low before each pulse, stay high through it and fall exactly once
let high = v(hold) gt vhalf
let last = length(high) - 1
let change = high[1,last] ne high[0,last - 1]
let later = time[1,last]
let window1 = change * (later gt t1) * (later le t2)
let window2 = change * (later gt t2)
let edges1 = mean(window1) * length(window1)
let edges2 = mean(window2) * length(window2)
meas tran before1 find v(hold) at=$&t1
meas tran before2 find v(hold) at=$&t2
let high1 = hold_rise1 + 0.1u
let high2 = hold_rise2 + 0.1u
meas tran during1 min v(hold) from=$&high1 to=$&clear_fall1
meas tran during2 min v(hold) from=$&high2 to=$&clear_fall2

let hold1 = 1e6 * (hold_fall1 - clear_fall1)
let hold2 = 1e6 * (hold_fall2 - clear_fall2)
let rise = 1e6 * max(hold_rise1 - clear_rise1, hold_rise2 - clear_rise2)
let clean1 = (abs(edges1 - 2) lt 0.5) & (before1 lt vhalf) & (during1 gt vhalf)
let clean2 = (abs(edges2 - 2) lt 0.5) & (before2 lt vhalf) & (during2 gt vhalf)

if clean1
  echo "hold_us = $&hold1"
end
if clean2
  echo "hold_us = $&hold2"
end
echo "hold_rise_us = $&rise"

meas tran idle avg vidd#branch from=440u to=480u
let idle_na = 1e9 * abs(idle)
echo "idle_na = $&idle_na"
.endc
.end
