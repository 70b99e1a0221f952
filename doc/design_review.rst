Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan, in
two rounds. Each finding below gives the failing case, its severity, the fix now in the design,
and the run or test that covers it. Runs named ``harvest``, ``single_flip``, ``switch_ron``,
``comparator_offset``, ``ref_startup``, ``holdoff`` and ``sequencer_bench`` are benches of
``signoff/biasflip.toml``. A row marked *not yet run* names the run that will cover it once the
part it needs is built.

The rows off_tune_*, short_width_*, reset_* and switch_stress_low_storage named below are in
``tb/off_tune.toml``, which ``make off-tune`` runs at ss_n40C_1v50 and ff_85C_1v95 outside CI
and records in doc/records/off_tune.txt.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_n40C_1v50, VSTORE 1.2 V, CODE 8, flips that start with INN high: the switch gate
       at VDD leaves 0.3 V of drive on a source near VSTORE
     - Serious
     - Bootstrapped gate drive on the common source, so each gate sits at VDD above it
     - ``switch_ron`` at terminals of 0.1, 0.6 and 1.3 V with 25 mA, both directions, and
       ``harvest`` flip ratio printed for every crossing (both polarities)
   * - 2
     - ``switch_ron`` at ss_n40C_1v50, terminals at 0.6 V: body effect from a body on VSS
       leaves no overdrive
     - Serious
     - Switch pair in an isolated p-well tied to the common source
     - ``switch_ron``
   * - 3
     - EN low or VDD absent: the cross-coupled bridge latches and the storage feeds RP
     - Serious
     - No plain-bridge mode is claimed. EN low stops charging, and detection must never miss
     - ``make en-low`` records the storage current with EN low (doc/records/en_low.txt)
   * - 4
     - ``harvest`` started at the harvester zero: the leg has already reversed, so the first
       crossing is missed
     - Serious
     - The bench starts 0.3 ms before a crossing in forward conduction and prints a lag for
       every crossing in its window
     - ``harvest`` (a crossing without a flip prints no lag, so flip_lag fails), and the
       known-waveform tests of the harvest figures
   * - 5
     - RST_N released before the reference settles: a spurious edge on the held-high
       comparator flips at a wrong phase and alternate arming locks the block up
     - Serious
     - Each comparator is armed on its own, once seen low with CLK_REQ and HOLD low
     - ``sequencer_bench`` spurious-edge case (row sequencer_crossings), ``single_flip``
       arm_us and one flip at both polarities, and ``make power-up`` on transistors
       (doc/records/power_up.txt)
   * - 6
     - CODE 8 ends with 0.5 to 1.3 mA left, which can pull the falling leg below VSS and
       re-trigger a comparator
     - Minor
     - Superseded by item 13: the diode-side device opens first and the hold-off blanks both
       comparators
     - ``single_flip`` flips at both polarities
   * - 7
     - LX above the 1.8 V range at CODE 0, and off leakage with the gate on VSS
     - Minor
     - Superseded by items 12, 15 and 16. The off gate is held at the common source
     - ``single_flip`` at CODE 0 and 15 (rows off_tune_pin_low and off_tune_pin_high, and
       switch_stress at CODE 0, pending), ``switch_ron`` off_leak_na
   * - 8
     - The recharge holds the newly grounded leg about 0.25 V above VSS, so a sign-based guard
       does nothing
     - Minor
     - Edge arming, as item 5
     - ``single_flip`` arm_us
   * - 9
     - The lag budget ignored RP: the leg reverses 35 us before the harvester zero
     - Minor
     - Lag counted from the harvester zero, negative values allowed
     - ``harvest`` flip_lag_us
   * - 10
     - Budget figures: 16.0 Ohm allowed for a ratio of 0.55, 25 mA ring peak, 450 flips a
       second, VSTORE 1.4 V
     - Minor
     - Corrected in the plan and used for the switch and clamp sizes
     - ``switch_ron`` at 25 mA
   * - 11
     - CI's critical path left out the model run and the fault reruns
     - Minor
     - Written into the plan
     - CI time recorded in the README

Second round: widths far from the half period
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - VSTORE 1.4 V, CODE 0, INN high: LX has no clamp once the p-well follows it
     - Serious
     - Two gates. The device whose body diode carries the ring's current opens first. LX is
       clamped to VSS and VSTORE
     - ``single_flip`` at CODE 0 and 15, both polarities, VSTORE 1.0 and 1.4 V, rows
       off_tune_flips, off_tune_pin_low and off_tune_pin_high at ss_n40C_1v50. With the lvt
       bridge pfets every case flips once and the pins stay within -0.73 V and VSTORE + 0.72 V
       (single_flip run of 2026-12-23, design notes)
   * - 13
     - CODE 0: a comparator recovering from a kick arms itself after 8 edges and flips again
     - Serious
     - Comparator recovery within 3 us, and the clockless hold-off blanks arming for at least
       3 us
     - ``comparator_offset`` recovery_us (row comparator_recovery), ``holdoff`` hold_us,
       ``sequencer_bench`` row sequencer_blanking, and row off_tune_flips: one flip in every
       case, VSTORE 1.0 V included once the bridge's lvt pfets removed the late crossing.
       The drawn comparator recovers in 1.76 to 2.15 us at the three corners
   * - 14
     - The model's CODE curve with a fixed ratio
     - Serious
     - The model rings CP for the coded width and keeps the latch state
     - ``model`` bench (row model_agreement at CODE 8), and ``make model-codes``, which
       compares model and transistor power at CODE 0, 4, 12 and 15 at typical
       (doc/records/model_codes.txt)
   * - 15
     - Inductor return current through INP and INN after a kick
     - Serious
     - INP and INN clamped to VSS and VSTORE in the bridge
     - ``single_flip`` pin extremes at CODE 0 and 15, rows off_tune_pin_low and
       off_tune_pin_high. The bridge clamps are diode-connected nfets after the pfets with
       their gates on VSTORE needed about 1 V at 15 mA when slow and leaked 3.5 to 4.7 uA when
       fast and hot (design notes)
   * - 16
     - The opened device blocks VSTORE + 1.6 V after a kick
     - Serious
     - Opening order of item 12. The datasheet limits CODE to the half period
     - ``single_flip`` vds and vdg maxima, row switch_stress at ss_n40C_1v50 and ff_85C_1v95
       (pending, item 29)
   * - 17
     - CLK_REQ held 6.4 us after the switch opens
     - Serious
     - CLK_REQ falls with the width. Blanking is the hold-off cell
     - ``sequencer_bench`` row sequencer_request, ``harvest`` idd_ua
   * - 18
     - RST_N or EN pulsed just after a kick arms a disturbed comparator
     - Serious
     - HOLD_CLR is high while RST_N or EN is low, so the hold-off runs after release
     - ``sequencer_bench`` row sequencer_reset and the EN cases
   * - 19
     - LX rings when the diode's current reaches zero
     - Serious
     - RC snubber on LX
     - ``single_flip`` LX extremes
   * - 20
     - A small bootstrap leaves DET_P flips short of drive
     - Serious
     - Bootstrap of at least 20 times both gates' charge, refreshed for both polarities
     - ``switch_ron`` from its own bootstrap (sag_pct, a row of ``signoff/flip_path.toml``), ``harvest`` ratios of both
       polarities
   * - 21
     - Reset at the ring's peak opens both devices against the current
     - Serious
     - The second gate drops only when the hold-off has expired
     - ``sequencer_bench`` row sequencer_reset, and ``single_flip`` with RST_N pulled low as
       CP's voltage passes zero (rows reset_gate_order, reset_pin_low, reset_pin_high)
   * - 22
     - CODE 15 stress understated
     - Serious
     - Figure corrected, single_flip prints the common source and bootstrap
     - ``single_flip`` cs and boot extremes

Review of the drawn flip path
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - CODE 0, or RST_N low at the ring's peak: the deep n-well on BOOT makes a vertical NPN
       under each drain that drains the bootstrap while the body diode conducts
     - Serious
     - Deep n-well tied to CS, floating pfets in an n-well on BOOT outside it
     - ``single_flip`` at ss_n40C_1v50, CODE 0 and with RST_N at the ring's peak, with 60
       npn_05v5 units a drain before the change (BOOT less CS down to 1.35 to 1.37 V, and no
       flip at ff_85C_1v95 from a failed operating point) and on the drawn switch after it
       (1.39 to 1.41 V, one flip), design notes
   * - 24
     - EN or RST_N held low keeps the left-on switch device on, and from power-up either
       device, so the storage can drain
     - Serious
     - Not built; the datasheet's Reset and enable states it
     - None: ``sequencer_bench`` checks only that the device is kept
   * - 27
     - The main configuration simulates a switch unlike the drawing: 8.0 % sag, 47 ns turn-on
     - Serious
     - The well tie takes the deep n-well off BOOT, shorter latch pull-ups, wells cell down to
       what Magic does not extract, and the drawn switch in every whole-block run
     - rows switch_bootstrap_sag and switch_gate_on of ``signoff/flip_path.toml`` at every
       corner (2.8 to 3.4 %, 4.2 to 10.4 ns extracted), and the layout key of flip_switch in
       ``signoff/biasflip.toml``
   * - 28
     - ff_85C_1v95, LX at 0 V: the lvt high clamp on LX leaks 330 nA from the storage
     - Minor
     - Standard-threshold clamps with a longer high clamp
     - rows lx_clamp_leakage_vstore and lx_clamp_leakage_lx of ``signoff/flip_path.toml``
       (3.1 nA at ff_85C_1v95), tb/lx_clamps.spice for the drop at 26 mA
   * - 29
     - ff_85C_1v95, CODE 8: the conducting device's gate sits above VDD against its outer
       terminal
     - Minor
     - Three attempts (lower switch resistance, and the bootstrap charged from a 0.95 VDD
       divider at 2.08 and at 10 MOhm); the divider meets it but costs 0.18 to 0.87 uA of
       supply, so none but the first was taken
     - row switch_stress at ss_n40C_1v50 and ff_85C_1v95 (pending, -0.061 V), and
       ``switch_ron`` gate_headroom_v
   * - 32
     - The off-tune cases at ff_85C_1v95 and the crossings were not run on the current design
     - Minor
     - Both run on the drawn switch and recorded
     - ``make off-tune`` (doc/records/off_tune.txt, with the CODE 0 low pin row missed at
       ss_n40C_1v50, pending) and ``make crossings`` (doc/records/crossings.txt)
