Design notes
============

Changes from the first plan
---------------------------

The rectifier was first planned with one switch gate (SW_ON), a blanking time of eight clock
edges after the width, and LX clamped to VSTORE alone. The current architecture replaces all
three, and the design follows it:

* The switch has two gates (ON_LX and ON_INN) from floating drivers on one bootstrap. At the end
  of the width the sequencer opens the device whose body diode carries the ring's current, so a
  width at or short of the half period ends without an inductive kick.
* Blanking is the clockless hold-off cell. CLK_REQ falls with the width, so the clock runs only
  during a flip, and the second gate opens when HOLD falls.
* INP, INN and LX are clamped to both VSS and VSTORE, and LX has an RC snubber.

Failures met on the way
-----------------------

Each entry gives what failed, why, and what was changed.

Inherited comparator too slow under mismatch
   The first comparator's delay on the 100 uV/us ramp spread from 12.8 to 26 us over the 40
   mismatch samples at typical, against 20 us, and its trip points sat symmetric about 0 V with
   about 0.6 mV of hysteresis. Its cross-coupled loads and matched second stage added offset and
   slowed the output, and with the input pair's well on the tail a kick to 2.2 V pulled the tail
   below VSS, so recovery never came in under 3 us. The comparator now has a mirror load, a
   3 % wider output side that places the upward trip near +2 mV, a switched hysteresis current,
   and the pair's well on VDD. Delay is 4.0 to 4.8 us and offset sigma 1.07 mV at typical.

Junction clamps stall the transient
   The first bridge clamps were the kit's junction diodes. The p+ to n-well diode needs more
   than 0.9 V for 26 mA at typical, whatever its area, because of its series resistance. The
   n+ to p-well diode (pw2nd) carries 26 mA at 0.78 V, but its model divides a series
   resistance of about 1 nOhm by the area, so its internal node has a conductance near 1e12 S.
   Its current then comes out in steps of about 2 uA near 0 V, and every whole-block run
   stopped with "timestep too small" within the first microsecond. The clamps are MOS devices
   instead (nfet_01v8 with gate on VSS, pfet_01v8 with gate on VSTORE), whose drain junctions
   and channels carry the current with well-behaved models. Their drop at 26 mA is judged with
   the off-tune codes.

Sequencer flops wrong in the whole-block transient
   In the first whole-block runs the synthesised sequencer skipped counts, counted on a
   falling edge, lost a request or set one with no comparator edge, so one run held the switch
   4.6 us instead of 1.6 us and another never closed it. The same netlist passes its Icarus
   bench, and the outcome changed with the integration method and the largest step, which
   points at the simulation rather than the logic. Saved runs showed the mechanism: while a
   comparator creeps towards its decision ngspice takes steps of 1 us, the step that crosses
   the decision is rejected, and the retry of about 16 ns starts Newton from the rejected
   solution. A kit flop or latch holds its state on a few fF, so at 16 ns its capacitance barely
   ties it to the last accepted point, and the retry keeps the later state: requests, the width
   flops and both gates set before any clock edge. Tightening the truncation tolerances (chgtol
   1e-16, trtol 1) gave the right flip at three times the run time; extracting the cells' layout
   capacitance (a trial with the kit's layout run through Magic) did not help. What mends it:

   * The time-step pilot of the whole-block benches, an isolated source, holds the step near
     50 ps while the clock is requested or DET_P, DET_N or HOLD is inside its switching band,
     and near 1 ns while one of them or either comparator's gain node is anywhere between the
     rails, so no step crosses a decision. A first pilot keyed on the gain nodes alone still
     let a 2 ns step across DET_N's edge at ss_n40C_1v50 drop an arm and a request, and one
     that held 50 ps over HOLD's whole swing ran four times longer, because the hold-off's
     output sags for about 4 us before it snaps. The harvest bench at its first largest step of
     2 us still jumped from a gain node 16 mV off its rail straight through the decision, so
     the whole-block decks now keep their largest step at 200 ns, short of the microsecond or
     more that a creeping gain node takes from the window's edge to its decision.
   * The bench oscillator's enable is a smooth function of CLK_REQ, so Newton sees a finite
     slope there instead of a jump.
   * Gear integration: with the trapezoidal rule the same runs still rang and flipped twice.
   * In the sequencer, the crossing requests are reset latches set by an armed comparator's
     level rather than flops clocked by the comparator, and a clock buffer gives the flops one
     sharp edge.

   With the first pilot, single_flip at typical gave the same flip (lag 35.2 us, ratio 0.6266
   and 0.6268) for both polarities at largest steps of 1 us and 200 ns. With the pilot that
   also covered the inputs' switching band, both polarities at typical gave that flip again,
   and the first four mismatch samples at ss_n40C_1v50 flipped once each with ratios of 0.627
   to 0.628. The CI run with the final pilot still has three failing mismatch samples, listed
   below.

Spurious flips at the arming edge
   The harvest bench at ff_85C_1v95 flips correctly at the first crossing, then flips again
   236 us later, mid-cycle, and misses the next crossing, so the power there is -7.3 uW. The
   comparator that is being armed falls in about 20 ns once its leg has crept to about -3 mV.
   A race between the arming NOR, which reads DET_P directly, and the request gate, which
   reads it through a buffer, was suspected first, and arming from the buffered output was
   tried. That gave five flips in the typical harvest (21.3 uW) and seven at ff_85C_1v95, so
   the sequencer was returned to the raw arming. Saved runs of both cases then showed the
   same simulation fault as above, not a logic race. In the typical case DET_N fell from 1.75
   to 1.25 V in one 8 ns step that began above the pilot's switching band, and the next step of
   3.5 ns set a request latch with its gate low. At ff_85C_1v95 one 3.5 ns step, taken while
   DET_P was still at 1.64 V (above the band at 1.95 V), set the arm, the request gate and the
   request together. The same kind of step gave two or three flips in 3 of the first 28
   mismatch samples of single_flip. The pilot now holds 50 ps over the whole swing of DET_P and
   DET_N, with the raw arming kept.

   The race was real after all, and it needs a slow comparator edge to show. The CI run of
   85fd6f7 gave two flips in 7 of the 80 mismatch runs of single_flip at ss_n40C_1v50, and its
   tt_25C_1v80 harvest made a flip that its figures could not place. A saved run of polarity 1
   sample 38 (seed 38) shows DET_P falling over about 120 ns, 137 us after the good flip, as
   its leg creeps past the trip point. The pilot held 50 ps over the whole fall, so no step
   crossed it. The arming NOR, reading DET_P itself, passed its threshold and armed while the
   buffered DET_P was still high at the request gate, so the request latch set and a flip
   started mid-cycle. The saved runs of the earlier trial with buffered arming had shown the
   step faults above, which the pilot has mended since. Arming now reads the same buffered DET
   as the request gate, so an arm can only set once the request gate sees the comparator low.
   With it the same sample flips once (ratio 0.6288), in runs of its saved deck both before
   and after the change of the entry on the pilot aliased by the largest step (243 s after).

Missed crossing at ff_85C_1v95
   With the pilot switched on at once, the harvest bench at ff_85C_1v95 flipped at the crossings
   at 0.27, 2.49 and 6.93 ms but not at 4.71 ms, and the power over the window was 6.25 uW.
   A saved run showed a second flip at 2.727 ms, mid-cycle, by DET_N. The arm and the request
   latch of DET_N set in the same step, 8 ns before DET_N had fallen, at the moment the gain
   node of its comparator left its rail and the pilot switched on. That is the pilot fault of
   the next entry. The wrong flip left the bridge latched against the harvester current, and
   DET_P, high from then on, was not armed again before the crossing at 4.71 ms. With the
   ramped pilot the same run (schematic of every block) flips once at each of the four
   crossings, with ratios of 0.614 and lags of -31.6 to -25.6 us.

Mismatch samples that failed at ss_n40C_1v50
   In the single_flip mismatch run at ss_n40C_1v50, polarity 1 sample 7 flipped three times
   (the first 167 us before the crossing), sample 3 flipped once but did not reverse CP (ratio
   -1.00, LX never below 1.1 V), and polarity -1 sample 7 flipped twice. Saved runs of all
   three showed one cause. About 12 us after reset, while HOLD was still sagging towards its
   snap with no clock running, the second gate's flop (sample 7) or the early flop (sample 3)
   set in a 1.6 ns step that followed a 106 ns one. That was the moment HOLD crossed into the
   pilot's window, and the pilot switched on at once as a 20 MHz sine, a step that ngspice
   rejected and retried from the rejected solution, as in the entry above. In sample 3 the early
   flop then held ON_INN on for 200 us, the bootstrap ran down to 0.82 V through the gate's
   hold-down resistor, and the real flip at 232.8 us found no gate drive. The pilot's amplitude
   now follows each window through a 20 mV ramp, so it grows with the step already short.
   With that pilot the three samples flip once with ratios of 0.628 (polarity 1, samples 3 and
   7) and 0.627 (polarity -1, sample 7).

Clock edges lost between longer steps (tried, not kept)
   To shorten the runs, a pilot was tried that held 50 ps only while CLK or the sequencer's
   buffered clock was between the rails and 1 ns for the rest of a request. Mismatch sample 38
   at ss_n40C_1v50 flipped once with it, but the tt_25C_1v80 harvest ended each width after 8
   rising clock edges instead of 16 (ratios 0.07, -0.36 and -0.10, no flip at the third
   crossing, 8.75 uW), and the ss_n40C_1v50 harvest made five flips (9.65 uW). A saved run at
   typical shows steps of 5 to 11 ns while CLK is low and the width ending at the eighth
   rising edge that the record holds, so the counter advanced on edges that the record does
   not show. The bench oscillator's edges take about 2 ns, which points at a rejected step
   across one of them and its retry, as in the entry on the sequencer's flops; it was not
   traced further. The pilot was returned to 50 ps over the whole request.

Pilot aliased by the largest step
   With arming from the buffered DET, the tt_25C_1v80 harvest still made a fifth flip at
   2.680 ms, mid-cycle, and missed the crossing at 4.74 ms (10.36 uW); the ff_85C_1v95 harvest
   made five flips (9.13 uW), and 3 of the first 64 single_flip runs at ss_n40C_1v50 (polarity 1
   sample 27, polarity -1 samples 6 and 13) flipped twice. A saved run of the typical harvest
   shows DET_N's comparator with INN at -2 mV, near its downward trip point, for a long time,
   and its gain node between the rails, so the pilot ran its slower tone. Yet the run took a
   step of 200 ns, then one of 3.15 ns in which DET_N's arm and request latches both set while
   DET_N stayed at 1.80 V. The slower tone was 10 MHz, so a step of 200 ns, the decks'
   largest, saw it at the same phase, the truncation error looked like zero, and the step never
   shrank. Over the first 4.8 ms of that run 364 such steps covered 73 of the 134 us that the
   slower tone was on. The tones are now 0.973 GHz and 9.1 MHz, which no step of 200 ns or
   less sees at one phase; the other steps under the slower tone were 4 to 8 ns, so the run
   should gain about 15,000 steps on its 93,000 (an estimate from that record). With the new
   tones the saved decks of samples 6 (polarity -1), 27 and 38 flip once (ratios 0.6288), and
   the CI run of e5c71ff gives one flip in each of the 80 mismatch runs and four flips in each
   harvest (schematic, comparator extracted).

CI stopped before its tests
   The first clean-clone CI run of this change stopped after 6 s: .ci/run installed Debian's
   python3-pytest, which serves /usr/bin/python3, while make test runs the python3 on PATH,
   here the pyenv interpreter. .ci/run now installs pytest with that interpreter's pip, falls
   back to the Debian package, and stops with a message if pytest still cannot be imported.

Second gate's flop at power-up
   The flop that holds the second gate is cleared only when the hold-off expires, so an
   operating point can leave it set, which closes one device at the start of a run and lets the
   other's body diode start a flip. The flop is placed as a named kit cell, and the whole-block
   benches start its slave latch cleared.

Long, narrow device at the slow corner
   nfet_01v8 at W 0.42 um and L 20 um fails the slow model's parameter check (negative Pclm). The
   hold-off's current-starving devices use L 8 um instead.

Stale measurements
   A failed meas in ngspice keeps its last value, so the first harvest figures printed the lag of
   the previous crossing when a crossing had no flip, and a record cut short still gave a power
   averaged over what was there. Every per-crossing measure is now cleared before it is taken,
   a crossing with no flip prints nothing, and a record that ends before the window stops the run
   with an error. The known-waveform tests in tests/ cover all three.

Unknown-value check in Icarus
   Icarus returns true from $isunknown on a concatenation of known nets, so the sequencer bench
   counted unknown outputs where there were none. The bench tests the reduction XOR of the outputs
   against x instead.

Common-mode step when the switch closes
   In single_flip with CODE 0 the pins left the range of VSTORE + 0.2 V and -0.3 V at the start
   of every flip, whatever the code: INP reached VSTORE + 0.38 to 0.44 V with polarity 1 and
   LX fell to -0.52 V with polarity -1 (ss_n40C_1v50, VSTORE 1.4 V). Before the flip LX rests at
   INP, so its own capacitance (pad and clamp junctions, about 3 pF) and then the snubber's
   20 pF through 2 kOhm hold INP's voltage. Closing the switch joins them to INN, and CP, which
   keeps the difference of INP and INN, moves both by the shared charge, because their common
   mode rests on only a few pF of pads and junctions. The bridge now carries a 40 pF MIM
   capacitor from each input to VSS, and the highest pin at CODE 0 is VSTORE + 0.10 to 0.13 V
   at ss_n40C_1v50 and ff_85C_1v95. Moving the snubber's return
   from VSS to INN was tried on a reduced deck and made the low excursion with polarity -1
   worse, so the flip_switch is unchanged.

Clamps too weak, and leaky, after a long width
   With CODE 15 the width outlasts the half period and the diode-side device opens against
   reversed current, so the inductor kicks the inputs to the clamps. INN reached VSTORE +
   1.05 V at ss_n40C_1v50 and VSTORE 1.4 V (VSTORE + 0.81 V even at ff_85C_1v95), against
   VSTORE + 0.8 V. The pin that is not clamped directly sits CP's remaining voltage (0.2 to
   0.27 V) above the other, and the pfet clamps with their gates on VSTORE needed about 1 V for
   15 mA when slow and cold. The same pfets, at L 0.15 um, leaked 4.7 uA each at ff_85C_1v95
   with the pin at 0 V and VSTORE at 1.4 V. The high clamps (MC3, MC4) are now nfet_01v8 at
   W 1600 um, diode-connected in a p-well on their own pin inside a deep n-well on VSTORE
   (2.8 nA at ff_85C_1v95), and the low clamps (MC1, MC2) are widened from W 200 to 400 um.
   The worst pins at CODE 15 are now VSTORE + 0.72 V (LX) and -0.73 V (LX), both at
   ss_n40C_1v50 and VSTORE 1.4 V. The leak also cost power. With the pfet clamps, harvest at
   ff_85C_1v95 gave 21.39 uW (schematic), because 3.5 uA ran from the storage through the
   clamp on the grounded input. The same leak reversed the grounded leg's current about 60 us
   earlier, which is why the lags there read -31.6 to -25.6 us. With the nfet clamps the same
   bench gives 25.27 uW with lags of 25.1 to 30.9 us.

Switch device above VDD while it conducts (open)
   At CODE 0 and 8 the largest voltage across a switch device exceeded VDD by 0.023 to 0.066 V
   at ss_n40C_1v50 and ff_85C_1v95 on the first drawn switch, most at VSTORE 1.4 V and slow.
   Each gate is held at the bootstrap's voltage above the common source, and the device whose
   outer terminal carries the current out of the pair has that terminal I x R below the common
   source, so its gate-to-drain voltage is the bootstrap's voltage plus its share of the switch
   drop at the ring's peak current. switch_ron prints the same stress with 25 mA through the pair
   as gate_headroom_v (VDD less the largest gate-to-terminal voltage), which reads about 0.02 V
   lower than single_flip at CODE 8. Three attempts:

   1. The redraw with the deep n-well on CS (next entries) lowered the switch to 6.3 Ohm
      extracted. single_flip at CODE 8 gave a headroom of -0.029 V at ss_n40C_1v50 (-0.035 V
      before) and -0.023 V at tt_25C_1v80. switch_ron gives -0.049, -0.045 and -0.045 V at
      ss_n40C_1v50, tt_25C_1v80 and ff_85C_1v95.
   2. The bootstrap charged from 0.95 VDD, through a res_high_po divider of 2.08 MOhm, with a
      power-up bypass (an RC of 4 MOhm and 4.9 pF and three inverters) that shorts four fifths of
      each leg for the first 12 to 17 us, so the bootstrap is charged before a flip can come,
      and the switch widened to 11 fingers to keep its resistance. On the extracted cell
      switch_ron gave +0.034, +0.055 and +0.062 V at ss, tt and ff, 6.00 to 6.49 Ohm, sag 2.9 to
      3.5 % and gate turn-on 12.8 ns at ss, and flip_path passed. The divider draws 0.87 uA at
      tt_25C_1v80, which is 1.6 uW, a sixteenth of the power the block delivers, and the cell's
      outline doubled, so this was not taken.
   3. The same divider at 10 MOhm with a 40 pF reservoir and no bypass, as a schematic trial
      with ideal resistors and switch_ron's cases moved 300 us later: +0.011, +0.030 and
      +0.035 V, 7.73 to 7.95 Ohm at ss (7.24 to 7.28 on the schematic before) and 0.18 uA at tt.
      The bootstrap then needs over 0.3 ms from power-up to charge, and the divider about 10 mm
      of 0.35 um poly, so this was not taken either.

   In the off-tune record of 2026-12-25, at ss_n40C_1v50, CODE 8 gives -0.050 V (VSTORE 1.4 V)
   and -0.027 V (VSTORE 1.0 V), and CODE 0 gives -0.061 V and -0.039 V. The excess is at most
   about 4 % of VDD, for the 1.6 us of each flip. Only at ff_85C_1v95 does VDD reach the 1.8 V
   devices' operating limit of 1.95 V, and below that the devices see less than their limit. The switch_stress row stays in the pending list with its best figure, and
   runs at both ss_n40C_1v50 and ff_85C_1v95.

LX below -0.3 V at CODE 0
   With CODE 0 and polarity -1 the sequencer opens ON_LX near the ring's peak current, and the
   body diode then holds LX a diode drop (0.7 to 0.8 V) below the common source, which sits
   near the ring's mid-point. The gate's discharge through the device's gate-drain capacitance
   adds a spike of a few ns. LX reaches -0.46 V (ss_n40C_1v50) and -0.42 V (ff_85C_1v95) at
   VSTORE 1.0 V, against -0.3 V. At VSTORE 1.4 V the mid-point is higher and LX stays at -0.26 V
   or above. The body diode is the architecture's way to end a short width, so the
   short_width_pin_low row stood in the pending list. With the lvt bridge pfets (next entry)
   the row's four runs at ss_n40C_1v50 give -0.235 V at worst, and the row is met. The
   ff_85C_1v95 cases were not run again.

Late crossing at VSTORE 1.0 V, slow and cold
   In single_flip at ss_n40C_1v50 and VSTORE 1.0 V the flip started 281 us (polarity 1) and
   291 us (polarity -1) after the harvester current's zero, against 54 us at 1.2 V and 22 us at
   1.4 V. INP rested 0.08 to 0.09 V above VSTORE around the crossing, because the bridge's
   pfet (pfet_01v8, L 0.5, W 16) had only about 1.0 V of gate drive there and barely
   conducted when slow and cold. CP kept discharging into the storage through it, and INP
   reached VSTORE only 145 us after the zero. The sensing leg reversed then and took about
   120 us more to reach the comparator's trip point, so the run stopped without figures.
   A short deck on the pfet alone gave 0.23 V at 40 uA at ss, -40 C and 1.0 V.
   The pfets are now pfet_01v8_lvt with L 1 and W 32: 44 mV at 40 uA at ss, -40 C and 1.0 V,
   23 mV at typical and 1.2 V, and 38 nA off leakage at ff, 85 C and 1.4 V (an lvt device at
   L 0.5 leaked 180 nA there). With them the flip at ss_n40C_1v50 and VSTORE 1.0 V starts
   38 us after the zero at CODE 8, every off-tune case at CODE 0 and 15 flips once, and the
   pins stay within -0.73 V and VSTORE + 0.72 V. At CODE 0 the body diode now holds LX at
   -0.235 V at worst (VSTORE 1.0 V, polarity -1), inside the -0.3 V of the short-width rows,
   because CP's mid-point no longer sits low after a late flip.

Latches set after a long quiet step at ss_n40C_1v50
   With the ramped pilot, the drawn comparator and the nfet bridge clamps, the mismatch run of
   single_flip at ss_n40C_1v50 gives one flip in 78 of its 80 runs. Polarity 1 sample 23 and
   polarity -1 sample 32 flip 167 us before the crossing as well as at it (ratios 0.626 at the
   first flip). A saved run of sample 23 shows a 200 ns step from 32.441 to 32.641 us with
   nothing moving (HOLD sagging at 1.48 V, every comparator at its rail, pilot off), then a
   1.3 ns step in which DET_P's arm and request latches and the second gate's flop all set at
   once. set_p stays low until 47.7 us, HOLD is still high and no clock runs, so neither latch
   can set in the circuit. It is the retried step of the entry on the sequencer's flops, met
   here without any event that the pilot could see. Tightening the truncation tolerances mended
   that fault earlier at three times the run time, and a shorter largest step costs about as
   much, so neither has been tried on the mismatch run yet. Polarity -1 sample 18 shows the same
   start: ON_LX closes at 32.2 us with no clock and stays closed until 252 us, so the bootstrap
   runs down and the flip at the crossing leaves CP at -0.95 of its voltage. The pilot now also
   runs at 20 MHz for as long as the hold-off runs (HOLD high and HOLD_CLR low), which covers
   the three failing starts at a cost of a few thousand short steps. With it the three samples
   flip once (ratios 0.627 to 0.628), and the whole mismatch run of single_flip at
   ss_n40C_1v50 gives one flip in each of its 80 runs, with ratios of 0.627 to 0.628.

Second gate set after reset at ss_n40C_1v50
   single_flip at ss_n40C_1v50, CODE 8, polarity -1 and VSTORE 1.4 V counted two flips. At
   32.2 us, 12 us after RST_N rises and while HOLD had only begun to sag (1.48 V), ON_LX rose
   with no comparator edge, no clock request and ON_INN low, and fell when HOLD fell 0.7 us
   later. This is the pilot fault of the mismatch samples above, met as HOLD entered the
   pilot's window. With the ramped pilot the same case flips once (ratio 0.627, extracted
   comparator).

Repeated flip after a long width at VSTORE 1.0 V
   With the crossing moved to 100 us so that the late flip above has 200 us of record after
   it, single_flip at ss_n40C_1v50, VSTORE 1.0 V, CODE 15 and polarity -1 flips twice. The
   kick pulls INN to -0.67 V and DET_N falls. The flip leaves CP at only 0.17 V, so the recharge
   holds INN at 3 mV, just under DET_N's trip point, instead of a quarter volt above it. DET_N
   is still low when HOLD falls 15.2 us after the flip's start, so it is armed, and INN's slow
   rise takes it over the trip point 1.4 us later, which starts a second flip. With the crossing
   at 200 us the record ended 9 us after the flip and counted one. The figures now stop with an
   error when the first flip starts less than 50 us before the record's end, so such a run fails
   instead of passing.
   With the lvt bridge pfets above the flip comes 38 us after the zero, and the same case
   (CODE 15, polarity -1, VSTORE 1.0 V, ss_n40C_1v50) flips once in the off_tune_flips run.

Drawn comparator slower than its schematic
   The extracted comparator decided in 7.3 us on the 100 uV/us ramp at tt_25C_1v80 (4.4 us on
   the schematic) and recovered from the kicks in 3.60 us at tt_25C_1v80, 3.09 us at
   ss_n40C_1v50 and 2.90 us at ff_85C_1v95 (2.35 to 2.73 us on the schematic), against 3 us.
   The slow case is the return from 2.2 V to -5 mV. While OUT is high the pair pulls the gain
   node b up to the tail, about 1.0 V, and with 5 mV of overdrive b then slews back to the
   second stage's trip point at about 15 nA. Removing b's wiring capacitance from the
   extracted netlist brings the delay back to 5.0 us but the recovery only to 2.94 us, so
   wiring alone could not give margin. Any capacitance from b to the second stage's output c
   is multiplied by that stage's gain. Every attempt was run with comparator_offset on the
   extracted layout.

   1. b's wires were moved next to its own rows and away from c, which took b from 20 to
      15 fF.
   2. An nfet clamp from b to c (W 0.5 um, L 0.5 um, gate on b) holds b about a threshold
      above c while OUT is high and is off while c is high. Recovery 1.73 us and delay
      7.55 us at tt_25C_1v80.
   3. Each metal2 track of b was given an empty track on its far side, which took the
      coupling from b to the mirror node a from 3.6 to 2.2 fF. Recovery 1.91 us and delay
      7.30 us at tt_25C_1v80.
   4. M10 was shortened from 5 to 2 um, which lowers b's trip level. Recovery 1.50, 2.02 and
      1.05 us and delay 6.31, 7.69 and 4.92 us at tt_25C_1v80, ss_n40C_1v50 and
      ff_85C_1v95. The clamp's current then flowed through M10 and held c at 58 to 74 mV while
      OUT was high. That is inside the window of the whole-block benches' time-step pilot
      (20 mV from either rail), which would hold those benches at 1 ns steps for half of every
      cycle, so this version was dropped without a whole-block run. A clamp returned to an
      added inverter on OUT instead of c was tried on the netlist and oscillated near the
      downward trip point, because it stays on until OUT falls.
   5. The clamp is now long and narrow (W 0.42 um, L 4 um) and M10 has a W/L of 2 (W 1 um,
      L 0.5 um), so M10 outweighs the clamp and c stays at 9.7 to 12.7 mV while OUT is high.
      The comparator_recovery row is met at all three corners.

   The figures of attempt 5 against the layout before attempt 2:

   ===========================  ==============  ==============  ==============
   Figure                       tt_25C_1v80     ss_n40C_1v50    ff_85C_1v95
   ===========================  ==============  ==============  ==============
   recovery_us (at most 3)      1.85 (3.60)     2.15 (3.09)     1.76 (2.90)
   delay_us                     6.36 (7.29)     7.89 (8.74)     4.87 (5.89)
   trip_up_mv                   1.94 (2.11)     1.91 (2.05)     1.75 (1.97)
   trip_down_mv                 -1.28 (-1.49)   -0.61 (-0.82)   -1.81 (-2.09)
   supply at IN = 1.4 V (uA)    0.35 (0.15)     0.26 (0.11)     0.45 (0.20)
   ===========================  ==============  ==============  ==============

   The clamp also removes the slew that lagged the downward trip on the 20 uV/us ramp, so the
   hysteresis is 2.52 to 3.56 mV. It was 4.06 mV at ff_85C_1v95 before, over the 4 mV of the
   architecture. Because b no longer reaches the tail, the pair stays in saturation while OUT
   is high and the comparator draws its whole bias there, 0.19 uA more at typical. Its largest
   figure in the bench, just below the trip point, is unchanged (0.35 uA at typical). Each
   comparator sees a high input for about half of every cycle, so the controller's supply
   current is expected to rise by about 0.2 uA at typical, which the whole-block benches have
   not yet measured. Extraction gives b 15.6 fF of wiring, and the layout is 71.4 by 63.6 um.

   Under mismatch at tt_25C_1v80 (comparator_offset, two draws of 40 samples, seeds 1 and 2)
   recovery is 1.52 to 2.29 us, delay 5.99 to 6.83 us and hysteresis 3.03 to 3.38 mV. One draw
   of the layout before attempt 2 gave 3.20 to 4.41 us, 6.99 to 7.77 us and 3.48 to 3.74 mV.
   Offset sigma is 1.06 and 0.80 mV in the two draws, against 0.84 mV before, and 1.04 mV in
   flip_path's bench (0.97 mV before). The layout change reorders the extracted devices, so
   the samples are new draws (their offsets correlate at 0.03 with the earlier ones), and the
   difference is within the spread of 40 samples. The input pair is unchanged.

   At the other corners of tb/crossings.toml (ff_85C_1v50, ss_n40C_1v50 with passives low,
   ff_85C_1v95 with passives high) recovery is 1.81, 1.79 and 2.16 us (2.78, 3.09 and 3.82 us
   before), delay 4.86, 6.44 and 6.02 us, hysteresis 3.61, 2.34 and 3.76 mV, and c stays under
   13 mV while OUT is high.

Extracted flip switch in the whole-block benches
   With the first drawn flip_switch in place of its schematic, single_flip at typical took
   about 7 minutes instead of 3.5, so the main configuration kept the switch's schematic. On
   that drawing the bootstrap sagged 8.0 % at the flip's start (5 % budgeted), because the deep
   n-well on BOOT put 2.2 pF on it, and the gates turned on in 47 ns, because the level
   shifters' latch nodes carried 22 to 31 fF against L 2 um pull-ups. The redraw of the next
   entry cut the extracted devices from 241 to 163, and single_flip at CODE 8 on it took 266 s
   at tt_25C_1v80 and 270 s at ss_n40C_1v50, against 228 s and 252 s on the switch's schematic
   (``signoff sim`` runs of 2026-12-24 on a shared machine, wall time). The main configuration
   now simulates the drawn switch.

Switch gates unknown from power-up until the first hold-off
   The reset test in Icarus runs the synthesised sequencer with the kit's cell models from
   power-up with RST_N low. It found ON_INN unknown after reset and the hold-off, because the
   polarity flop had no reset. The flop is cleared once the late device's flop is released and
   low (HOLD and HOLD_CLR both low), so neither gate can move and the polarity is still kept
   through a reset in a flip. That clear was taken out once, when a slow harvest with it left
   a crossing unflipped (next entry but one), and is back now that the cause of that miss is
   found. The reset test gives 0 unknown outputs of 4 with it. ON_LX and ON_INN remain unknown
   while RST_N is low at power-up, because the late flop is released only by the hold-off, and
   a reset must not open the switch against the ring's current. The reset test therefore
   judges the outputs once the first hold-off after RST_N has ended, which is the end of reset
   for this block. A power-on reset of the late flop would remove it, and is not built.

Real-number model against the transistors
   At tt_25C_1v80 the model bench measures a loop resistance of 12.5 Ohm from the flip ratio
   of 0.628 at CODE 8, a bridge drop of 49 mV at 20 uA, a detection delay of 22.4 us and
   0.634 uA of supply, and the model gives 25.55 uW against 25.64 uW from the transistor
   harvest (0.36 %). At CODE 0 the model ends the short width through the body diode and
   reaches a ratio of 0.27, while single_flip on the transistors reaches -0.08 (CP stops near
   zero), so the model's power at codes far below the half period is optimistic. The
   comparison at CODE 0, 4, 12 and 15 is the model-codes record.


Missed crossing in the slow harvest
   The CI harvest at ss_n40C_1v50 on the commit with the lvt bridge pfets, the comparator's
   recovery clamp and the cleared polarity flop (previous entry but one) flipped at the first
   three crossings (ratios 0.629, lags 21.0 us) and delivered 10.93 uW over its window. The
   saved waveform shows ON_LX rising alone 134 us after the third flip, about when a
   comparator arms, and staying high until the fourth crossing, where the flip fails and the
   storage feeds CP back. The same deck with the previous sequencer netlist gave 25.69 uW and
   four flips, and with the previous bridge and the new sequencer 25.62 uW and four flips, so
   the asynchronous clear of the polarity flop was taken out of the sequencer. The next CI run,
   without the clear, then failed at tt_25C_1v80 and in 7 mismatch runs in the same way, so
   the clear was not the cause. Two were found since, the arming race (entry on spurious flips
   at the arming edge) and the pilot aliased by the largest step (entry of that name): both
   give a request at the time a comparator arms. A netlist change moves every later step, which is why
   the miss came and went with it. With both mended and the clear back, the harvest gives four
   flips at each corner: 25.65 uW at tt_25C_1v80, 25.69 uW at ss_n40C_1v50 and 25.25 uW at
   ff_85C_1v95 (``signoff sim`` of harvest at each corner, 2026-12-24).

CI past its time limit
   The CI run of 85fd6f7 stopped at its limit of 7200 s; its spec check alone took 5404 s.
   Two changes shorten the run without dropping a row:

   * The fault with a switch device entered at L 1.8 um was aimed at flip_ratio, whose bench
     is the harvest, so CI ran three harvests again on the patched copy. It is aimed at
     switch_resistance now, the locked row on switch_ron at ss_n40C_1v50, a bench of a few
     minutes: the patched copy gives 24.0 to 116.8 Ohm there against 12 (``signoff sim`` of
     switch_ron on the patched copy, 2026-12-23).
   * The whole-block decks use ngspice's KLU solver, which ran a 60 us single_flip test 1.5
     times faster (58 s against 86 s). The power-up deck keeps the default solver, because with
     KLU its VDD ramp stopped at 0.33 us with "timestep too small".

Vertical NPN under the switch drains
   The switch's isolated p-well (on CS) sat in a deep n-well tied to BOOT, so each n+ drain,
   the p-well and the deep n-well form the kit's npn_05v5 with its collector on the bootstrap.
   No netlist held it. It was added to flip_switch_wells as 60 units of npn_05v5 (1 by 1 um)
   for each device's drain, about its drawn drain area, and single_flip was run on the
   schematic switch at CODE 0, polarity -1 and VSTORE 1.0 V, and at CODE 8 with RST_N taken
   low at the ring's peak (``signoff sim`` of single_flip, 2026-12-24):

   ============================  ==================  =======================  =====================
   Case                          BOOT less CS, min   pins (LX, INP, INN)      flips, ratio
   ============================  ==================  =======================  =====================
   ss_n40C_1v50, CODE 0          1.372 V             -0.232 to 1.004 V        1, -0.083 (50 ns)
   ss_n40C_1v50, reset, pol. 1   1.347 V             -0.019 to 1.417 V        1, 0.078 (50 ns)
   ss_n40C_1v50, reset, pol. -1  1.347 V             -0.223 to 1.208 V        1, 0.078 (50 ns)
   ff_85C_1v95, CODE 0           no figure           no figure                0
   ============================  ==================  =======================  =====================

   The bootstrap starts each flip at VDD (1.5 V), so the parasitic takes about 0.13 to 0.15 V
   from it while the early device's body diode carries the rest of the ring. At tt_25C_1v80 the
   same CODE 0 case fell to 1.211 V (from 1.8 V). At ff_85C_1v95 the operating point failed
   (gmin and source stepping both failed), the transient started with VSTORE at 0.86 V, and no
   flip came in 500 us.

   The deep n-well is now tied to CS (next entries but one), which puts the collector on the
   base. The same runs on the drawn, extracted switch (``signoff sim`` of single_flip,
   2026-12-24):

   ============================  ==================  =======================  =====================
   Case                          BOOT less CS, min   pins (lowest, over       flips, ratio
                                                     VSTORE)
   ============================  ==================  =======================  =====================
   ss_n40C_1v50, CODE 0          1.409 V             -0.468, +0.004 V         1, -0.062 (50 ns)
   ss_n40C_1v50, reset, pol. 1   1.395 V             -0.020, +0.085 V         1, 0.082 (50 ns)
   ss_n40C_1v50, reset, pol. -1  1.395 V             -0.412, +0.008 V         1, 0.083 (50 ns)
   ============================  ==================  =======================  =====================

   The bootstrap now falls only by the gates' charge. LX reaches -0.468 V at CODE 0 on the
   drawn switch, against -0.232 V on the first switch's schematic, outside the -0.3 V of the
   short-width rows of tb/off_tune.toml (make off-tune, doc/records/off_tune.txt). Its cause has
   not been traced yet, and the row stands in the pending list.

Switch redrawn with its deep n-well on CS
   The switch's deep n-well is tied to CS, so the vertical NPN under each drain has its
   collector on its base. The floating drivers' and level shifters' pfets moved into an
   n-well on BOOT outside the deep n-well, and the charger's thick-oxide pfets into a second
   n-well 2.4 um from it, because Magic's thick-oxide marker takes in a whole n-well and
   extracted the thin pfets as pfet_g5v0d10v5 while they shared one. With the well
   capacitance off BOOT the sag fell from 9.3 to 10.4 % to 2.8 to 3.4 % on the extracted cell.
   The other changes, each checked with switch_ron on the extracted cell:

   * The switch devices are W 270 um in 10 fingers of 27 um (24 of 10 um before), the longest
     finger that taps at both ends keep within the latch-up rules (LU.2 and LU.2.1 failed in
     57 and 11 places with 34 to 66 um fingers tapped at one end). The bootstrap MOS capacitor
     is L 20, W 390 with 9 MIM units over it.
   * The level shifters' latch pull-ups are L 0.25 um (L 2 before). The set and reset devices
     then could not flip the latch, which held the set node at 1.17 V (tt) and 1.35 V (ff), so
     they are W 1.5, L 0.5 now. While an ON input is high they draw about 0.12 to 0.15 mA from
     CS each through the latch's pull-down (17 uA before), a load of about 2.5 kOhm on the ring.
     Regions placed past the hold resistors gave 250 um latch tracks and 54 ns turn-on, so the
     floating rows sit next to the VDD rows.
   * The LX clamps are standard-threshold: MCLH nfet_01v8 L 0.25, W 728, diode-connected in a
     p-well on LX inside a deep n-well on VSTORE (lvt L 0.15, W 400 before, which leaked 517 nA
     at ff_85C_1v95 with LX at 0 V and VSTORE at 1.4 V), and MCLL nfet_01v8 L 0.15, W 416 (lvt
     before, 33 nA with LX at 1.4 V). tb/lx_clamps.spice, run by hand through tb/lx_clamps.toml,
     gives LX at VSTORE + 0.748 V and VSS - 0.769 V with 26 mA at ss_n40C_1v50.
   * flip_switch_wells keeps only the deep n-well's junction to the substrate, now from CS to
     VSS, at 400 um2 of the 25,400 um2 drawn, since Magic extracts the well's capacitance but
     no junction. The npn_05v5 units left it: with the collector on the base only the drain's
     junction is left, which each switch device's ad and pd already hold.

   switch_ron on the extracted cell (``signoff sim`` of 2026-12-24):

   ==========================  ==============  ==============  ==============
   Figure                      tt_25C_1v80     ss_n40C_1v50    ff_85C_1v95
   ==========================  ==============  ==============  ==============
   ron_ohm                     6.34 to 6.41    6.28 to 6.32    6.83 to 6.92
   sag_pct (at most 5)         2.93            2.76            3.36
   gate_on_ns (at most 15)     4.9             10.4            4.2
   clamp leakage, nA           0.089           0.039           3.13
   ==========================  ==============  ==============  ==============

   Magic's extraction is of capacitance only, so these resistances leave out contacts and
   source and drain diffusion, which the schematic's nrd and nrs carry (7.24 to 7.28 Ohm at
   ss_n40C_1v50 on the schematic). An estimate by hand of the drawn contacts and diffusion adds
   about 0.6 Ohm to the pair.

Slower pilot tone loses clock edges (tried, not kept)
   The fast tone of the whole-block benches' time-step pilot sets most of their run time: in
   single_flip at ss_n40C_1v50 and CODE 8, 57 % of about 97,500 Newton iterations fall in the
   1.6 us width. These changes to the bench alone were tried, each against the bench of that
   time at CODE 0, 8 and 15 (ss_n40C_1v50), CODE 8 at tt_25C_1v80 and ff_85C_1v95, and six
   mismatch draws:

   * A fast tone only from 5 ns before to 15 ns after each oscillator edge, with a weak tone
     between. Steps grew to 21 ns between the windows, one crossed a clock edge and the width
     ended after 1500.8 ns instead of 1601 ns.
   * Windows on the oscillator, on CLK between 0.4 and 0.9 VDD and for 9 ns after each buffered
     clock edge. Only 6 % fewer iterations, since at ss_n40C_1v50 the clock at the pad ramps at
     about 25 mV/ns and the windows stay open about 65 % of the time. With the CLK band from
     0.5 VDD the buffer switched below the band at tt_25C_1v80, and the width ran 2802.5 ns.
   * The fast tone at 0.3 of its amplitude: no change, because ngspice's truncation tolerance
     scales with the pilot capacitor's own charge, so only the tone's frequency sets the step.
   * A second pilot node in quadrature: slower.
   * The fast tone at 0.486 GHz: at ff_85C_1v95, polarity -1, the switch stayed closed for
     7.63 us.
   * The fast tone at 0.649 GHz: the same flips, widths (to 0.1 ns) and ratios (to 0.0008) in
     every case compared, including a harvest at tt_25C_1v80 (25.640 uW either way), with 18 to
     23 % fewer iterations. Those comparisons were made before the switch was redrawn. With the
     redrawn switch, single_flip at ff_85C_1v95, CODE 8, polarity 1 then held the switch for
     8.1 us (ratio 0.134), while the 0.973 GHz tone gave 1.6 us and a ratio of 0.665 on the same
     netlist. The tone stays at 0.973 GHz.

   Two runs on the netlist with the npn_05v5 units on BOOT (ff_85C_1v95 at CODE 8, polarity 1,
   and one mismatch draw at ss_n40C_1v50) started from an operating point with VSTORE pulled to
   1.04 to 1.08 V and 0.25 to 0.32 A from the storage source, and did not flip, as the CODE 0 run
   of the entry on the vertical NPN did. The redrawn switch has no such units, and the same case
   at ff_85C_1v95 flips once on it.

End of the width and the energy of one flip
   single_flip prints the inductor's current as the first gate opens (il_open_ma, positive while
   it still flows the way the ring started) and where one flip's energy goes, from the closing
   to 1 us after the first opening. On the drawn switch, polarity 1, VSTORE 1.2 V (``make
   width-end`` of 2026-12-24, doc/records/width_end.txt):

   ============  ===============  ===============  ===============
   CODE          tt_25C_1v80      ss_n40C_1v50     ff_85C_1v95
   ============  ===============  ===============  ===============
   7 (mA)        5.06             5.20             5.00
   8 (mA)        1.26             1.39             1.28
   9 (mA)        -2.38            -2.25            -2.30
   ============  ===============  ===============  ===============

   CODE 8 ends just short of the half period at every corner, and the body diode carries the
   last 1.3 to 1.4 mA to zero. CODE 9 opens against reversed current. The harvest at
   tt_25C_1v80 gives 25.86, 25.93 and 25.88 uW at CODE 7, 8 and 9, four flips each, so the
   stretch figure of 26 uW is still missed by 0.07 uW.

   Energy of the CODE 8 flip, nJ:

   ======================================  ===============  ===============
   Part                                    tt_25C_1v80      ff_85C_1v95
   ======================================  ===============  ===============
   CP before the flip                      8.589            8.596
   CP once the ring has ended              4.032            3.906
   inductor's 4.29 Ohm                     1.906            1.882
   switch, LX clamps and snubber           2.757            2.920
   given by the storage                    0.473            0.565
   the rest (bridge, RP, harvester)        0.367            0.454
   ======================================  ===============  ===============

   Against the first switch at typical (8.59 nJ before, 3.45 nJ after, 3.46 nJ in the switch,
   1.79 nJ in the inductor) the drawn switch loses 0.7 nJ less.

Off-tune record run again on 2026-12-25
   ``make off-tune`` on the current sources, whose circuits, benches and rows are those of the
   record of 2026-12-24, gives other figures at CODE 0 and for the switch's stress. LX at
   CODE 0 and VSTORE 1.0 V reaches -0.471 V at ss_n40C_1v50 and -0.315 V at ff_85C_1v95, where
   the earlier record gave -0.468 V and -0.494 V. Its worst case, -0.595 V at ff_85C_1v95 and
   VSTORE 1.4 V, is now -0.146 V. The highest pin at CODE 0 is VSTORE + 0.118 V at ff_85C_1v95,
   where it gave VSTORE + 0.622 V, so short_width_pin_high is now met.
   In the same CODE 0 case at ff_85C_1v95 (polarity -1, VSTORE 1.4 V) CP ends at 0.49 V with
   8.3 nJ lost in the switch, against 0.15 V and 9.9 nJ before. The switch's stress is
   -0.061 V at worst (ss_n40C_1v50, CODE 0, VSTORE 1.4 V) against -0.045 V, and the CI run of
   7caa595 prints the same -0.061 V. The cause of the difference between the two records is
   not traced. Standalone single_flip runs of the same day (CODE 8 at ss_n40C_1v50 and
   ff_85C_1v95, CODE 0 at ff_85C_1v95, both polarities, VSTORE 1.0 and 1.4 V) give the new
   record's figures to the last digit.
