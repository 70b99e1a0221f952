.control
let half_cycle = 1 / (2 * 225)
let points = length(time)
let record_end = time[points - 1]
let last_zero = t0 + (crossings - 1) * half_cycle
if record_end lt last_zero + 300u
  echo "Error: the record ends at $&record_end s, before the last crossing's aftermath"
  quit 1
end

* levels from the settled supply, since VDD may start at 0 V
let vdd_level = v(vdd)[points - 1]
let threshold = vdd_level / 2
let cp_voltage = v(inp) - v(inn)
let closed = (v(xdut.on_lx) gt threshold) or (v(xdut.on_inn) gt threshold)
let both = (v(xdut.on_lx) gt threshold) and (v(xdut.on_inn) gt threshold)
let edges = closed[1,points - 1] - closed[0,points - 2]
let rising = edges gt 0.5
let later = time[1,points - 1]
let flips = mean(rising) * length(rising)
echo "flips = $&flips"

* closings of either gate in each crossing's window, which spans half a half cycle on
* either side of the current's zero
let late_errors = 0
let crossing = 1
while crossing le crossings
  let zero = t0 + (crossing - 1) * half_cycle
  let opens = zero - half_cycle / 2
  let shuts = zero + half_cycle / 2
  let in_window = rising * (later ge opens) * (later lt shuts)
  let count = mean(in_window) * length(in_window)
  set name = "crossing$&crossing"
  echo "{$name}_flips = $&count"
  if crossing ge first_checked
    if abs(count - 1) gt 0.5
      let late_errors = late_errors + 1
    end
  end
  let crossing = crossing + 1
end
echo "late_crossing_errors = $&late_errors"

* each closing: time, lag from the nearest zero, and the ratio of CP's voltage 50 ns after
* the first gate opens to its voltage just before the switch closes
let flip = 1
while flip le flips
  meas tran start when closed=0.5 rise=$&flip
  let nearest = floor((start - t0) / half_cycle + 0.5)
  let start_us = 1e6 * start
  let lag_us = 1e6 * (start - t0 - nearest * half_cycle)
  set name = "flip$&flip"
  echo "{$name}_us = $&start_us"
  echo "{$name}_lag_us = $&lag_us"
  let first_open = -1
  meas tran first_open when both=0.5 fall=1 from=$&start
  if (first_open gt start) and (first_open lt start + 5u)
    let before_time = start - 10n
    meas tran before find cp_voltage at=$&before_time
    let after_time = first_open + 50n
    meas tran after find cp_voltage at=$&after_time
    let ratio = -after / before
    echo "{$name}_ratio = $&ratio"
  else
    echo "closing $&flip at $&start s never had both gates closed for under 5 us"
  end
  let flip = flip + 1
end
.endc
