Bias-flip piezoelectric rectifier
=================================

The rectifier charges a storage node from a piezoelectric harvester through a gate
cross-coupled CMOS bridge. At each zero crossing of the harvester current a comparator on the
grounded leg of the bridge detects the reversal of that leg's current, the sequencer requests
the chip's 10 MHz clock, and a bootstrapped switch closes the harvester's capacitance onto an
external 22 uH inductor for 8 + CODE clock cycles. The capacitor's voltage is reversed rather
than recharged by the source, which is the bias-flip interface of *A Study on Interface
Circuits for Piezoelectric Energy Harvesting*, section 2.2.4, whose harvester model the
benches use. The bridge is the gate cross-coupled stage of *A 0.18 um CMOS voltage multiplier
arrangement for RF energy harvesting*, section 2.1.

The block, with the parts outside it that the benches model:

.. code-block:: text

               L 22 uH (external)
      INP o---/\/\/\---o LX
          |              |
          |       +------+--------+ ON_LX, ON_INN +------------------+
          |       | flip_switch   |<--------------| flip_sequencer   |<-- CODE[3:0], EN, RST_N
          |       | bootstrapped  |               | sky130_fd_sc_hd  |<-- CLK (gated 10 MHz)
          |       | 2 x lvt NMOS  |   +---------+ |                  |--> CLK_REQ
          |       | LX clamps     |   | holdoff |<-HOLD_CLR          |
          |       +------+--------+   |         |--HOLD------------->|
          |              |            +---------+ +------------------+
      INN o--------------+                          ^          ^
          |                                  DET_P  |          | DET_N
   +------+-------------+    INP ----->[comparator]-+          +-[comparator]<----- INN
   | bridge, clamps     |                    |  IBIAS              | IBIAS
   +------+-------------+               [ reference (beta multiplier) ]
          |
       VSTORE (10 uF outside)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Pin
     - Direction
     - Range
     - Function
   * - INP, INN
     - analog
     - -0.3 V to VSTORE + 0.2 V outside a flip. During a flip at CODE 8, down to -0.43 V and
       up to VSTORE + 0.30 V, and at CODE 0 down to -0.47 V, inside the clamped range (Limits
       of use). With a width longer than the half period, -0.8 V to VSTORE + 0.8 V for under
       0.2 us
     - harvester electrodes
   * - LX
     - analog
     - as INP and INN
     - switched end of the external inductor, whose other end is INP
   * - VSTORE
     - supply out
     - 1.0 to 1.4 V, held by the chip
     - storage node, 10 uF outside the block
   * - VDD
     - supply
     - 1.5 to 1.95 V
     - controller supply
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - CLK
     - input
     - VDD logic, 10 MHz
     - clock from the chip oscillator, needed only while CLK_REQ is high
   * - CLK_REQ
     - output
     - VDD logic
     - high from a detected crossing to the end of the flip width
   * - CODE[3:0]
     - input
     - VDD logic
     - flip width of 8 + CODE cycles. Use the largest code not beyond the ring's half period
       (8 for 22 uH and 12 nF)
   * - EN
     - input
     - VDD logic
     - flips allowed. With EN low, when EN falls outside a flip and its hold-off, the bridge
       stays latched and the storage feeds the harvester's leakage. EN taken low within them
       keeps a switch device on for as long as it is low (Reset and enable)
   * - RST_N
     - input
     - VDD logic
     - asynchronous reset, active low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.5 V
     - 1.8 V
     - 1.95 V
   * - VSTORE, held by the chip's storage
     - 1.0 V
     - 1.2 V
     - 1.4 V
   * - Temperature
     - -40 C
     - 25 C
     - 85 C
   * - CLK while CLK_REQ is high
     -
     - 10 MHz
     -
   * - Harvester (bench model): current at 225 Hz with CP = 12 nF and RP = 600 kOhm
     -
     - 40.7 uA
     -
   * - External inductor, Q of 10 at 310 kHz
     -
     - 22 uH
     -
   * - CODE, for a half period of 8 + CODE clock cycles
     - 0
     - 8
     - 15

Absolute maximum ratings
------------------------

Every device is a 1.8 V (thin-oxide) device of the kit.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Minimum
     - Maximum
   * - VDD, VSTORE
     - -0.3 V
     - 1.95 V
   * - CLK, CODE, EN, RST_N
     - -0.3 V
     - VDD + 0.3 V
   * - INP, INN, LX, steady, outside a flip
     - VSS - 0.3 V
     - VSTORE + 0.2 V
   * - INP, INN, LX, clamped after a width longer than the half period, 26 mA for under 0.2 us
     - VSS - 0.8 V
     - VSTORE + 0.8 V
   * - Clamp current into INP, INN or LX
     -
     - 26 mA

Operation
---------

In the half cycle in which INP is high, the bridge's PMOS on INP and NMOS on INN conduct and
the harvester charges the storage. The current in the grounded NMOS reverses about 35 us
before the harvester current does, because of the harvester's own resistance, and the
comparator on that leg rises once the leg has climbed 1 to 3 mV above VSS. That edge raises
CLK_REQ with no clock running. Both switch gates close on the first clock edge. After
8 + CODE edges the gate of the device whose body diode carries the ring's current opens,
CLK_REQ falls, and the diode ends whatever is left of the ring. A clockless hold-off keeps
both comparators disarmed for at least 3 us more, after which the second gate opens. A
comparator is armed by its own falling edge after the hold-off, so exactly one flip is made
at each crossing. After a reset, or when EN rises, the hold-off runs first.

Electrical characteristics
--------------------------

VSTORE 1.2 V, CODE 8 and the bench harvester unless stated. Minimum and maximum are over the
three corners tt_25C_1v80, ss_n40C_1v50 and ff_85C_1v95 (a single value where a row names one
corner). The source says whether a figure comes from the schematic, the extracted layout or
the model. In the whole-block benches the comparator and the flip switch are extracted and
every other block is its schematic. The power, ratio, lag and supply rows come from the CI run
named in the README; the model and comparator rows from earlier runs of 2026-12-23 and 24 on
the switch's earlier schematic, which those runs do not depend on except the model's loop
resistance. Runs: *harvest* is ``signoff sim signoff/biasflip.toml harvest`` at each corner on
2026-12-24, with the sequencer and benches of the CI run named in the README, *model bench* the
model-codes record (doc/records/model_codes.txt), *flip_path* ``signoff run
signoff/flip_path.toml`` on 2026-12-23, and the other dated runs are ``signoff sim`` runs of
that day.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 8 22

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Unit
     - Source, run
   * - Power into the storage node
     - 25.74
     - 25.93
     - 26.01
     - at least 22
     - uW
     - extracted flip path, harvest at each corner in CI
   * - Flip ratio
     - 0.6651
     - 0.6776
     - 0.6801
     - at least 0.55
     -
     - extracted flip path, harvest at each corner in CI, four crossings each
   * - Flip lag from the current's zero
     - 16.88
     - 19.66
     - 21.04
     - within 100
     - us
     - extracted flip path, harvest at each corner in CI, four crossings each
   * - Controller supply current, one cycle
     - 0.63
     - 0.84
     - 1.48
     - at most 3 (at typical)
     - uA
     - extracted flip path, harvest at each corner in CI
   * - Switch resistance, terminals at 0.1 to 1.3 V, ss_n40C_1v50
     - 6.28
     -
     - 6.32
     - at most 12
     - Ohm
     - extracted, switch_ron in flip_path
   * - Comparator offset sigma, 40 samples
     - 1.04
     -
     - 1.06
     - at most 3
     - mV
     - extracted, flip_path's bench and the rectifier's comparator_offset at tt_25C_1v80, CI
       run named in the README
   * - Comparator recovery after a clamp
     - 1.76
     - 1.85
     - 2.15
     - at most 3
     - us
     - extracted, comparator_offset at each corner, 2026-12-23
   * - Comparator decision delay, 100 uV/us ramp
     - 4.87
     - 6.36
     - 7.89
     -
     - us
     - extracted, comparator_offset, 2026-12-23
   * - Comparator hysteresis
     - 2.52
     - 3.22
     - 3.56
     -
     - mV
     - extracted, comparator_offset, 2026-12-23
   * - Pins at CODE 0 and 15, VSTORE 1.0 and 1.4 V
     - -0.73
     -
     - VSTORE + 0.71
     - VSS - 0.8 to VSTORE + 0.8
     - V
     - extracted, make off-tune at ss_n40C_1v50 and ff_85C_1v95, 2026-12-25
   * - Largest switch device voltage over VDD, CODE 0 and 8, VSTORE 1.0 and 1.4 V
     - 0.018
     -
     - 0.061
     - at most 0
     - V
     - extracted, make off-tune at ss_n40C_1v50 and ff_85C_1v95, 2026-12-25 (pending)
   * - Model power against transistors, CODE 0 to 15
     - 0.23
     - 0.39
     - 0.39
     - at most 10 (CODE 8)
     - %
     - model and schematic, model bench at tt_25C_1v80: CODE 8 in the CI run named in the
       README, CODE 0, 4, 12 and 15 in the model-codes record of 2026-12-24
   * - Sequencer flow slack, setup / hold
     -
     - 54.07 / 0.194
     -
     - at least 0
     - ns
     - routed netlist, flow at ss_n40C_1v44 and ff_n40C_1v95, 5 % derate

A plain diode bridge gives about 13 uW under the same harvester. With EN low, when EN falls
outside a flip and its hold-off, no flip is made, the bridge stays latched and the storage feeds
RP, about -1.4 uW (``make en-low``, an earlier bridge, doc/records/en_low.txt).

Curves
------

.. figure:: power_vs_vstore.png

   Power into the storage node against VSTORE for five codes. Model, with the parameters
   that the model bench measured at tt_25C_1v80 and VSTORE 1.2 V (``make model-curves``,
   doc/records/model_curves.txt).

.. figure:: power_vs_code.png

   Power into the storage node against CODE at VSTORE 1.2 V. Model, same parameters and run.

.. figure:: flip_waveform.png

   One flip on the transistors: CP's voltage is reversed in one half period of the ring and
   the diode-side gate (ON_INN here) opens at the end of the width. Schematic, comparator
   extracted, single_flip at tt_25C_1v80, CODE 8, VSTORE 1.4 V (``make flip-waveform``).

Model and transistors
---------------------

The model bench measures, at tt_25C_1v80, a loop resistance of 12.50 Ohm from the flip
ratio at CODE 8, a bridge drop of 49 mV at 20 uA, a detection delay of 19.9 us and a supply
current of 0.828 uA, then compares the model's power with one transistor harvest at the
code asked (``make model-codes`` of 2026-12-24, doc/records/model_codes.txt):

.. list-table::
   :header-rows: 1

   * - CODE
     - Transistors (uW)
     - Model (uW)
     - Error
   * - 0
     - 22.90
     - 22.98
     - 0.32 %
   * - 4
     - 24.88
     - 24.82
     - 0.24 %
   * - 8
     - 25.65
     - 25.55
     - 0.39 %
   * - 12
     - 24.54
     - 24.49
     - 0.23 %
   * - 15
     - 22.50
     - 22.58
     - 0.39 %

The CODE 8 line is the model bench of the CI run named in the README, with the same netlists.
At CODE 0 the model ends the ring through the body diode with a ratio of 0.27 while the
transistors leave CP near zero, yet the powers agree within 0.4 %.

Application notes
-----------------

**Choosing CODE.** The flip should last one half period of the ring of CP with the inductor,
pi * sqrt(L * CP), which is 1.61 us for 22 uH and 12 nF. The width is (8 + CODE) periods of
CLK, so CODE = round(pi * sqrt(L * CP) * f_CLK) - 8, kept within 0 to 15. For another
inductor or harvester capacitance the half period moves as the square root of either, and a
code that falls outside 0 to 15 needs another inductor.

**A code away from the half period.** A shorter width ends the ring through the body diode of
the device that opens first, which loses the diode's drop for the rest of the ring. A longer
width reverses the ring's current before the switch opens, and the clamps then take up to
26 mA for under 0.2 us while INP, INN and LX reach VSS - 0.8 V and VSTORE + 0.8 V. Both cost
flip ratio and power, and a long width also stresses the opened device beyond VDD, so CODE must
not exceed the half period. The model curve against CODE shows the cost at typical.

**Reset and enable.** RST_N low or EN low ends a width at once. The device that was left on
stays on for as long as RST_N or EN is low and opens one hold-off after both are high again, so
the ring's current is never interrupted. ON_LX and ON_INN are unknown from power-up until the
first hold-off after RST_N rises, so either device can be on while RST_N is held low, and they
are known from then on (reset test on the gate-level netlist). While a device is on and the
bridge is latched with that device's terminal high, the storage discharges through the bridge
and the switch. With RST_N released 2 us after a 10 us VDD ramp, while the reference is still
settling, the block flips once at every crossing from the first (``make power-up``,
doc/records/power_up.txt).

Layout
------

The comparator and the flip switch are drawn in Magic, each by one script in layout/. Both
pass the kit's KLayout rules and Magic's full rules, match their schematics in LVS, and are
judged on their extracted netlists in signoff/flip_path.toml. The bridge, reference,
hold-off and sequencer are simulated from their schematics and the kit's cells.

.. figure:: comparator_layout.png

   Comparator, 71.4 x 63.6 um, from build/layout/comparator.gds (``make layout-png``)

The comparator's input pair has six fingers of 5 um by 4 um on each side, interdigitated in
one row with a dummy finger at each end. The two stacks of the load mirror form a
cross-quad. Extraction gives 528 fF of wiring capacitance, of which 15.6 fF is on the first
stage's output. Each metal2 track of that node has an empty track beside it.

.. figure:: flip_switch_layout.png

   Flip switch, 341.2 x 181.2 um, from build/layout/flip_switch.gds (``make layout-png``)

The two lvt switch devices (W 270 um, L 0.18 um each) are interleaved in one row of 20 fingers
of 27 um, tapped at both ends, in an isolated p-well on the common source. The deep n-well
under it is tied to the common source too, so the vertical NPN under each drain has its
collector on its base, and it also holds the bootstrap's MOS capacitor (with MIM above it) and
the floating drivers' nfets. The floating pfets sit in their own n-well on BOOT outside the
deep n-well. LX and INN reach the fingers through interleaved metal3 and metal4 from wide
buses on opposite sides, about 0.14 Ohm of wiring from LX to INN, estimated from the sheet
resistances. The LX clamps are standard-threshold nfets: MCLL (W 416, L 0.15) to VSS, and MCLH
(W 728, L 0.25) diode-connected in a p-well on LX inside a deep n-well on VSTORE. Magic
extracts 6.26 pF of wiring capacitance and 163 devices.

Limits of use
-------------

* While a device of the switch conducts, its gate stands up to 61 mV more than VDD above its
  outer terminal at ss_n40C_1v50 (row switch_stress, pending, design notes).
* During a flip the pins leave the -0.3 V to VSTORE + 0.2 V that they keep outside it, though
  they stay inside the clamped range. At CODE 8, the recommended code, LX reaches -0.43 V
  (VSTORE 1.0 V) and VSTORE + 0.30 V (VSTORE 1.4 V) at ss_n40C_1v50 (make off-tune of
  2026-12-25, doc/records/off_tune.txt). INP and INN stay within -0.20 V and VSTORE + 0.09 V
  at both corners (single_flip at CODE 8, both polarities, VSTORE 1.0 and 1.4 V, ss_n40C_1v50 and
  ff_85C_1v95, comparator and switch extracted, 2026-12-25).
* At CODE 0 on the drawn switch LX reaches -0.47 V at ss_n40C_1v50 and VSTORE 1.0 V (same
  record), below the -0.3 V that a short width is meant to keep, and the pins stay within
  VSTORE + 0.12 V. The cause is not traced yet.
