.control
* where the sequencer stood when EN fell: inside the width (both gates closed) or in the
* hold-off (HOLD high, clock request gone, one gate or none closed)
let points = length(time)
let en_level = v(vdd)[points - 1] / 2
let low = v(en) lt en_level
let after_low = time gt vecmax(time * low)
if (vecmax(low) lt 0.5) or (vecmax(after_low) lt 0.5) or (low[0] gt 0.5)
  echo "Error: EN does not fall and rise again inside the record"
  quit 1
end
meas tran en_down when v(en)=$&en_level fall=1
meas tran en_up when v(en)=$&en_level rise=1 from=$&en_down
meas tran lx_gate find v(xdut.on_lx) at=$&en_down
meas tran inn_gate find v(xdut.on_inn) at=$&en_down
meas tran hold_level find v(xdut.hold) at=$&en_down
meas tran request_level find v(clk_req) at=$&en_down
let in_flip = (lx_gate gt en_level) and (inn_gate gt en_level)
let in_hold = (hold_level gt en_level) and (request_level lt en_level) and not((lx_gate gt en_level) and (inn_gate gt en_level))
let en_down_us = 1e6 * en_down
let en_up_us = 1e6 * en_up
echo "en_fall_us = $&en_down_us"
echo "en_rise_us = $&en_up_us"
echo "en_fall_in_flip = $&in_flip"
echo "en_fall_in_hold = $&in_hold"
.endc
