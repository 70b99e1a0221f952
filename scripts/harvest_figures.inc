.control
meas tran vdd_level find v(vdd) at=10u
let threshold = vdd_level / 2
let half_cycle = 1 / (2 * 225)
let t0 = 300u
let cp_voltage = v(inp) - v(inn)
let power = v(vstore) * i(vist)
let supply = i(vidd)
let closed = v(xdut.on_lx) gt threshold

* window of two harvester cycles from the first flip
meas tran first_flip when v(xdut.on_lx)=$&threshold rise=1
let start = first_flip - 1u
let stop = start + 4 * half_cycle
let record_end = time[length(time) - 1]
if record_end lt stop
  echo "Error: the record ends at $&record_end s, before the window's end at $&stop s"
  quit 1
end
meas tran power_avg avg power from=$&start to=$&stop
let cycle_end = start + 2 * half_cycle
meas tran supply_avg avg supply from=$&start to=$&cycle_end
let power_uw = 1e6 * power_avg
let idd_ua = 1e6 * supply_avg
echo "power_uw = $&power_uw"
echo "idd_ua = $&idd_ua"

* flips in the window, from the rising edges of the LX-side gate
let inside = (time ge start) and (time lt stop)
let points = length(closed)
let edges = closed[1,points - 1] - closed[0,points - 2]
let rising = (edges gt 0.5) and inside[1,points - 1]
let flips = mean(rising) * length(rising)
echo "flips = $&flips"

* each crossing in the window: lag of the flip's start, and the ratio of CP's voltage
* 50 ns after the first gate opens to its voltage just before the switch closes.
* A failed meas keeps its last value, so the start is cleared first and a crossing
* with no flip prints nothing.
let crossing = 0
while crossing < 4
  let zero = t0 + crossing * half_cycle
  let early = zero - 500u
  let late = zero + 1m
  let flip_start = -1
  meas tran flip_start when v(xdut.on_lx)=$&threshold rise=1 from=$&early to=$&late
  if flip_start lt 0
    echo "no flip at the crossing at $&zero s"
    let crossing = crossing + 1
    continue
  end
  let lag_us = 1e6 * (flip_start - zero)
  echo "flip_lag_us = $&lag_us"
  let open_lx = 1
  let open_inn = 1
  meas tran open_lx when v(xdut.on_lx)=$&threshold fall=1 from=$&flip_start
  meas tran open_inn when v(xdut.on_inn)=$&threshold fall=1 from=$&flip_start
  let first_open = open_lx
  if open_inn lt open_lx
    let first_open = open_inn
  end
  if first_open ge 1
    echo "the switch never opened after $&flip_start s"
    let crossing = crossing + 1
    continue
  end
  let before_time = flip_start - 10n
  meas tran before find cp_voltage at=$&before_time
  let after_time = first_open + 50n
  meas tran after find cp_voltage at=$&after_time
  let ratio = -after / before
  echo "flip_ratio = $&ratio"
  let crossing = crossing + 1
end
.endc
