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
     - -0.3 V to VSTORE + 0.2 V; with a width longer than the half period, -0.8 V to
       VSTORE + 0.8 V for under 0.2 us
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
     - flips allowed. With EN low the bridge stays latched and the storage feeds the
       harvester's leakage
   * - RST_N
     - input
     - VDD logic
     - asynchronous reset, active low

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

Performance
-----------

Figures from the CI run of 2026-12-23 (README), VSTORE 1.2 V, CODE 8, the harvester of the
specification, with the drawn comparator extracted and every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12 12

   * - Figure
     - tt_25C_1v80
     - ss_n40C_1v50
     - ff_85C_1v95
     - Limit
     - Unit
   * - Power into the storage node
     - 25.62
     - 25.61
     - 25.27
     - at least 22
     - uW
   * - Flip ratio
     - 0.626
     - 0.627
     - 0.614
     - at least 0.55
     -
   * - Flip lag from the current's zero
     - 38.9
     - 58.9 to 59.0
     - 25.1 to 30.9
     - within 100
     - us
   * - Controller supply current
     - 0.65
     - 0.49
     - 1.29
     - at most 3 (typical)
     - uA
   * - Switch resistance, extracted
     -
     - 7.23 to 7.71
     -
     - at most 12
     - Ohm
   * - Comparator offset sigma, extracted
     - 0.84
     -
     -
     - at most 3
     - mV

A plain diode bridge gives about 13 uW under the same harvester. Under mismatch at
ss_n40C_1v50 all 80 runs flip once with ratios of 0.627 to 0.628 (single_flip run after the CI
run, README). The rows not yet met are listed in signoff/pending.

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

   Flip switch, 264.8 x 180.5 um, from build/layout/flip_switch.gds (``make layout-png``)

The two lvt switch devices are interleaved in one row of 48 fingers inside a deep n-well
that also holds the bootstrap capacitor and the floating drivers. LX and INN reach the
fingers through interleaved metal3 and metal4 from wide buses on opposite sides, about
0.15 Ohm of wiring from LX to INN plus 0.53 Ohm in the diffusion contacts, estimated from the
sheet resistances. Magic extracts 6.96 pF of wiring capacitance.

Limits of use
-------------

* A width longer than the ring's half period leaves reversed current that the opened device
  blocks, and the inputs are kicked to the clamps. CODE must not exceed the half period.
* At VSTORE 1.0 V, slow and cold, the bridge's PMOS has little gate drive and the flip comes
  about 280 us after the harvester current's zero (design notes).
* While a device of the switch conducts, its gate stands up to 66 mV more than VDD above its
  outer terminal (design notes).
