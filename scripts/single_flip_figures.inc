.control
let record_end = time[length(time) - 1]
if record_end lt 450u
  echo "Error: the record ends at $&record_end s, before the crossing's aftermath"
  quit 1
end
meas tran vdd_level find v(vdd) at=10u
let threshold = vdd_level / 2
let cp_voltage = v(inp) - v(inn)
let closed = v(xdut.on_lx) gt threshold
let points = length(closed)
let edges = closed[1,points - 1] - closed[0,points - 2]
let rising = edges gt 0.5
let flips = mean(rising) * length(rising)

* A flip late in the record leaves no room for a repeated one, so such a run stops
* without figures rather than count one flip.
let flip_start = -1
meas tran flip_start when v(xdut.on_lx)=$&threshold rise=1
if flip_start gt 0
  if record_end - flip_start lt 50u
    echo "Error: the first flip starts at $&flip_start s, too late in the record to judge repeated flips"
    quit 1
  end
end
echo "flips = $&flips"

* the flip: lag, ratio 50 ns after the first gate opens
if flip_start gt 0
  let lag_us = 1e6 * (flip_start - 200u)
  echo "flip_lag_us = $&lag_us"
  let open_lx = 1
  let open_inn = 1
  meas tran open_lx when v(xdut.on_lx)=$&threshold fall=1 from=$&flip_start
  meas tran open_inn when v(xdut.on_inn)=$&threshold fall=1 from=$&flip_start
  let first_open = open_lx
  if open_inn lt open_lx
    let first_open = open_inn
  end

* gate order: the diode-side device is ON_INN when INP was high before the crossing
  meas tran inp_start find v(inp) at=100u
  meas tran inn_start find v(inn) at=100u
  if open_lx lt 1
    if open_inn lt 1
      let lead = open_lx - open_inn
      if inp_start lt inn_start
        let lead = open_inn - open_lx
      end
      let lead_us = 1e6 * lead
      echo "gate_open_lead_us = $&lead_us"
    end
  end
  if first_open lt 1
    let before_time = flip_start - 10n
    meas tran before find cp_voltage at=$&before_time
    let after_time = first_open + 50n
    meas tran after find cp_voltage at=$&after_time
    let ratio = -after / before
    echo "flip_ratio = $&ratio"

* inductor current as the first gate opens, positive while it still flows the way the
* ring started and negative once it has reversed, so it tells on which side of the half
* period the width ended
    meas tran il_open find i(lx) at=$&first_open
    let il_open_ma = 1e3 * il_open * before / abs(before)
    echo "il_open_ma = $&il_open_ma"

* where one flip's energy goes, from the closing to 1 us after the first opening, when the
* body diode or the clamps have ended the ring: CP before and after, the inductor's
* resistance, the switch with LX's clamps and snubber, the storage's share, and the rest
* (bridge, RP, harvester)
    let ring_end = first_open + 1u
    let cp_farad = @cp[capacitance]
    let rlx_ohm = @rlx[resistance]
    meas tran cp_end find cp_voltage at=$&ring_end
    let in_flip = (time ge before_time) and (time le ring_end)
    let inductor_power = in_flip * rlx_ohm * i(lx) * i(lx)
    let switch_power = in_flip * (v(lx) - v(inn)) * i(lx)
    let storage_power = -in_flip * v(vstore_pin) * i(vist)
    meas tran e_inductor integ inductor_power from=$&before_time to=$&ring_end
    meas tran e_switch integ switch_power from=$&before_time to=$&ring_end
    meas tran e_storage integ storage_power from=$&before_time to=$&ring_end
    let e_cp_before_nj = 1e9 * 0.5 * cp_farad * before * before
    let e_cp_after_nj = 1e9 * 0.5 * cp_farad * cp_end * cp_end
    let e_inductor_nj = 1e9 * e_inductor
    let e_switch_nj = 1e9 * e_switch
    let e_storage_nj = 1e9 * e_storage
    let e_rest_nj = e_cp_before_nj + e_storage_nj - e_cp_after_nj - e_inductor_nj - e_switch_nj
    echo "e_cp_before_nj = $&e_cp_before_nj"
    echo "e_cp_after_nj = $&e_cp_after_nj"
    echo "e_inductor_nj = $&e_inductor_nj"
    echo "e_switch_nj = $&e_switch_nj"
    echo "e_storage_nj = $&e_storage_nj"
    echo "e_rest_nj = $&e_rest_nj"
  else
    echo "the switch never opened after $&flip_start s"
  end

* the comparator that did not start the flip is armed once it is seen low after the
* hold-off, normally when the recharge has died away; a record that ends before that
* prints no arm_us and says so
  let hold_end = -1
  meas tran hold_end when v(xdut.hold)=$&threshold fall=1 from=$&flip_start
  let arm = -1
  if hold_end gt 0
    if inp_start gt inn_start
      let other = v(xdut.det_p)
    else
      let other = v(xdut.det_n)
    end
    let after_hold = time ge hold_end
    let low_after = vecmax(after_hold * (other lt threshold))
    meas tran level_at_end find other at=$&hold_end
    if level_at_end lt threshold
      let arm = hold_end
    else
      if low_after gt 0
        meas tran arm when other=$&threshold fall=1 from=$&hold_end
      else
        echo "the other comparator is not seen low before the record ends"
      end
    end
  end
  if arm gt 0
    let arm_us = 1e6 * (arm - flip_start)
    echo "arm_us = $&arm_us"
  end
end

* pin and switch stress from the crossing on
let window = time ge 150u
let outside = 1e3 * (1 - window)
let lx_min = vecmin(v(lx) + outside)
let lx_max = vecmax(v(lx) - outside)
let inp_min = vecmin(v(inp) + outside)
let inp_max = vecmax(v(inp) - outside)
let inn_min = vecmin(v(inn) + outside)
let inn_max = vecmax(v(inn) - outside)
echo "lx_min_v = $&lx_min"
echo "lx_max_v = $&lx_max"
echo "inp_min_v = $&inp_min"
echo "inp_max_v = $&inp_max"
echo "inn_min_v = $&inn_min"
echo "inn_max_v = $&inn_max"
let cs = v(xdut.sw_cs)
let boot = v(xdut.sw_boot)
let cs_min = vecmin(cs + outside)
let cs_max = vecmax(cs - outside)
let boot_max = vecmax(boot - outside)
echo "cs_min_v = $&cs_min"
echo "cs_max_v = $&cs_max"
echo "boot_max_v = $&boot_max"
let boot_low = vecmin(boot - cs + outside)
echo "boot_low_v = $&boot_low"
let vds_lx = vecmax(abs(v(lx) - cs) - outside)
let vds_inn = vecmax(abs(v(inn) - cs) - outside)
let vdg_lx = vecmax(abs(v(lx) - v(xdut.xswitch.glx)) - outside)
let vdg_inn = vecmax(abs(v(inn) - v(xdut.xswitch.ginn)) - outside)
echo "vds_lx_max_v = $&vds_lx"
echo "vds_inn_max_v = $&vds_inn"
echo "vdg_lx_max_v = $&vdg_lx"
echo "vdg_inn_max_v = $&vdg_inn"

* margins to the clamps and to the supply
let vstore_level = v(vstore_pin)
let lx_over = vecmax(v(lx) - vstore_level - outside)
let inp_over = vecmax(v(inp) - vstore_level - outside)
let inn_over = vecmax(v(inn) - vstore_level - outside)
let pin_over = max(lx_over, max(inp_over, inn_over))
let pin_min = min(lx_min, min(inp_min, inn_min))
echo "pin_min_v = $&pin_min"
echo "pin_over_vstore_v = $&pin_over"
let vgs_lx = vecmax(abs(v(xdut.xswitch.glx) - cs) - outside)
let vgs_inn = vecmax(abs(v(xdut.xswitch.ginn) - cs) - outside)
let switch_max = max(max(vds_lx, vds_inn), max(max(vdg_lx, vdg_inn), max(vgs_lx, vgs_inn)))
let switch_headroom = vdd_level - switch_max
echo "switch_headroom_v = $&switch_headroom"
.endc
