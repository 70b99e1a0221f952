flip switch on-resistance from its own bootstrap, drive timing, idle current and leakage
.include build/xschem/flip_switch_wells.spice

* supplies, ramped from 0 V so every node starts at 0 V
vsup vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 10
cdd vdd 0 1n
vidd vdd vdd_pin 0
vst vstore_src 0 pwl(0 0 1u {vstore} 235u {vstore} 235.02u 1.4)
rst vstore_src vstore 0.5
vist vstore vstore_pin 0

* sequencer cells driving ON_LX and ON_INN, 5 ns edges through 1 kOhm
* each case: ON high at T, terminals and current stepped at T+0.3u for 1.6 us,
* current off at T+1.92u, ON low at T+2u, terminals back to 0 V at T+2.3u
.param vh={vdd}
von_lx on_lx_src 0 pwl(0 0
+ 20u 0 20.005u {vh} 22u {vh} 22.005u 0
+ 45u 0 45.005u {vh} 47u {vh} 47.005u 0
+ 70u 0 70.005u {vh} 72u {vh} 72.005u 0
+ 95u 0 95.005u {vh} 97u {vh} 97.005u 0
+ 120u 0 120.005u {vh} 122u {vh} 122.005u 0
+ 145u 0 145.005u {vh} 147u {vh} 147.005u 0
+ 170u 0 170.005u {vh} 173u {vh} 173.005u 0)
von_inn on_inn_src 0 pwl(0 0
+ 20u 0 20.005u {vh} 22u {vh} 22.005u 0
+ 45u 0 45.005u {vh} 47u {vh} 47.005u 0
+ 70u 0 70.005u {vh} 72u {vh} 72.005u 0
+ 95u 0 95.005u {vh} 97u {vh} 97.005u 0
+ 120u 0 120.005u {vh} 122u {vh} 122.005u 0
+ 145u 0 145.005u {vh} 147u {vh} 147.005u 0
+ 170u 0 170.005u {vh} 171u {vh} 171.005u 0)
ron_lx on_lx_src on_lx_a 1k
ron_inn on_inn_src on_inn_a 1k
xbuf_lx on_lx_a 0 0 vdd vdd on_lx sky130_fd_sc_hd__buf_2
xbuf_inn on_inn_a 0 0 vdd vdd on_inn sky130_fd_sc_hd__buf_2

* terminals: 0.1, 0.6 and 1.3 V, each with 25 mA from LX to INN and back,
* then the split run at 0.6 V, the two off leakage steps and the clamp leakage
* step (VSTORE at 1.4 V, both terminals at 0 V). INN is held through 1 Ohm,
* LX is fed the current and kept near the same level through 10 kOhm
vinn_src inn_src 0 pwl(0 0
+ 20.3u 0 20.32u 0.1 22.3u 0.1 22.32u 0
+ 45.3u 0 45.32u 0.1 47.3u 0.1 47.32u 0
+ 70.3u 0 70.32u 0.6 72.3u 0.6 72.32u 0
+ 95.3u 0 95.32u 0.6 97.3u 0.6 97.32u 0
+ 120.3u 0 120.32u 1.3 122.3u 1.3 122.32u 0
+ 145.3u 0 145.32u 1.3 147.3u 1.3 147.32u 0
+ 170.3u 0 170.32u 0.6 173.3u 0.6 173.32u 0
+ 215u 0 215.02u 1.2 235u 1.2 235.02u 0)
vinn inn_src inn_m 0
rinn inn_m inn 1
vlx_src lx_src 0 pwl(0 0
+ 20.3u 0 20.32u 0.1 22.3u 0.1 22.32u 0
+ 45.3u 0 45.32u 0.1 47.3u 0.1 47.32u 0
+ 70.3u 0 70.32u 0.6 72.3u 0.6 72.32u 0
+ 95.3u 0 95.32u 0.6 97.3u 0.6 97.32u 0
+ 120.3u 0 120.32u 1.3 122.3u 1.3 122.32u 0
+ 145.3u 0 145.32u 1.3 147.3u 1.3 147.32u 0
+ 170.3u 0 170.32u 0.6 173.3u 0.6 173.32u 0
+ 195u 0 195.02u 1.2 215u 1.2 215.02u 0)
vlxm lx_src lx_m 0
rlx lx_m lx 10k
ilx 0 lx pwl(0 0
+ 20.3u 0 20.32u 25m 21.92u 25m 21.94u 0
+ 45.3u 0 45.32u -25m 46.92u -25m 46.94u 0
+ 70.3u 0 70.32u 25m 71.92u 25m 71.94u 0
+ 95.3u 0 95.32u -25m 96.92u -25m 96.94u 0
+ 120.3u 0 120.32u 25m 121.92u 25m 121.94u 0
+ 145.3u 0 145.32u -25m 146.92u -25m 146.94u 0
+ 170.3u 0 170.32u 5m 171.5u 5m 171.52u 0)

xdut lx inn on_lx on_inn vdd_pin vstore_pin 0 cs boot flip_switch
xwells boot cs vstore_pin 0 lx inn flip_switch_wells

.save v(vdd) v(lx) v(inn) v(on_lx) v(on_inn) v(cs) v(boot) v(xdut.glx) v(xdut.ginn)
+ i(vinn) i(vidd) i(vlxm) i(vist)

.control
set num_threads=1
tran 1n 255u 0 5n

let vgs_lx = v(xdut.glx) - v(cs)
let vgs_inn = v(xdut.ginn) - v(cs)
let vboot = v(boot) - v(cs)
let vdg_lx_wave = v(xdut.glx) - v(lx)
let vdg_inn_wave = v(xdut.ginn) - v(inn)
meas tran vdd_level find v(vdd) at=19u
let on_half = vdd_level / 2

* on-resistance at the end of each 1.6 us step, current taken at INN
let sag_max = 0
let stress_max = 0
let ton_max = 0
let toff_max = 0
let case = 0
while case < 6
  let t_case = 20u + 25u * case
  let t_before = t_case - 0.1u
  let t_read = t_case + 1.919u
  let t_hold_end = t_case + 1.92u
  let t_off = t_case + 2u
  let t_off_end = t_case + 2.3u
  meas tran v_lx find v(lx) at=$&t_read
  meas tran v_inn find v(inn) at=$&t_read
  meas tran i_pair find i(vinn) at=$&t_read
  let ron = abs(v_lx - v_inn) / abs(i_pair)
  echo "ron_ohm = $&ron"

  meas tran boot_before find vboot at=$&t_before
  meas tran boot_low min vboot from=$&t_case to=$&t_hold_end
  let sag = 100 * (boot_before - boot_low) / boot_before
  if sag > sag_max
    let sag_max = sag
  end
  let on_level = 0.9 * boot_before

* each gate against the device's far terminal, which sits I x R below the common source
* on the device that carries the current out of the pair
  let t_current = t_case + 0.32u
  meas tran vdg_lx max vdg_lx_wave from=$&t_current to=$&t_hold_end
  meas tran vdg_inn max vdg_inn_wave from=$&t_current to=$&t_hold_end
  let stress = max(vdg_lx, vdg_inn)
  if stress > stress_max
    let stress_max = stress
  end
  let off_level = 0.1 * boot_before

  meas tran t_in_rise when v(on_lx)=$&on_half rise=1 from=$&t_before to=$&t_read
  meas tran t_glx_on when vgs_lx=$&on_level rise=1 from=$&t_before to=$&t_read
  meas tran t_ginn_on when vgs_inn=$&on_level rise=1 from=$&t_before to=$&t_read
  let ton = 1e9 * (max(t_glx_on, t_ginn_on) - t_in_rise)
  if ton > ton_max
    let ton_max = ton
  end
  meas tran t_in_fall when v(on_lx)=$&on_half fall=1 from=$&t_hold_end to=$&t_off_end
  meas tran t_glx_off when vgs_lx=$&off_level fall=1 from=$&t_hold_end to=$&t_off_end
  meas tran t_ginn_off when vgs_inn=$&off_level fall=1 from=$&t_hold_end to=$&t_off_end
  let toff = 1e9 * (max(t_glx_off, t_ginn_off) - t_in_fall)
  if toff > toff_max
    let toff_max = toff
  end
  let case = case + 1
end
echo "sag_pct = $&sag_max"
let gate_headroom = vdd_level - stress_max
echo "gate_headroom_v = $&gate_headroom"
echo "gate_on_ns = $&ton_max"
echo "t_off_ns = $&toff_max"

* split run: ON_INN falls at 171 us with 5 mA in MINN's body diode, ON_LX at 173 us
meas tran split_glx find vgs_lx at=172u
meas tran split_ginn find vgs_inn at=172u
echo "split_glx_v = $&split_glx"
echo "split_ginn_v = $&split_ginn"

* idle supply current, both ON low since 173 us
meas tran idd_idle avg i(vidd) from=185u to=195u
let idle = 1e9 * abs(idd_idle)
echo "idle_na = $&idle"

* charge drawn from VDD by one case, 1.6 us on and its refresh, less idle current
meas tran q_case integ i(vidd) from=19.9u to=44.9u
let flip_charge = 1e12 * (q_case - idd_idle * 25u)
echo "flip_charge_pc = $&flip_charge"

* off leakage, LX at 1.2 V and INN at 0 V, then the reverse
meas tran leak_lx avg i(vlxm) from=210u to=215u
meas tran leak_inn avg i(vinn) from=230u to=235u
let leak_a = 1e9 * abs(leak_lx)
let leak_b = 1e9 * abs(leak_inn)
echo "off_leak_na = $&leak_a"
echo "off_leak_na = $&leak_b"

* clamp leakage, LX at 0 V and VSTORE at 1.4 V since 235 us
meas tran clamp_vstore avg i(vist) from=245u to=255u
meas tran clamp_lx avg i(vlxm) from=245u to=255u
let clamp_a = 1e9 * abs(clamp_vstore)
let clamp_b = 1e9 * abs(clamp_lx)
echo "clamp_leak_vstore_na = $&clamp_a"
echo "clamp_leak_lx_na = $&clamp_b"
.endc
.end
