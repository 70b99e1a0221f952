# Bias-flip piezoelectric rectifier (SKY130)

Hard IP for the vibration-harvesting input of a wireless sensor-node chip. A piezoelectric
harvester (modelled as 40.715 uA at 225 Hz in parallel with CP = 12 nF and RP = 600 kOhm) drives a
gate cross-coupled CMOS bridge into a 1.2 V storage node. At each zero crossing of the harvester
current a comparator on the grounded leg of the bridge starts a flip: a bootstrapped switch closes
CP onto an external 22 uH inductor for 8 + CODE cycles of a 10 MHz clock, so CP's voltage is
reversed instead of being recharged by the source. The main figure is the power delivered into
the storage node, at least 22 uW where a plain bridge gives about 13 uW.

```
            L 22 uH (external)
   INP o---/\/\/\---o LX
       |            |
       |     +------+---------+  ON_LX, ON_INN  +-------------------+
       |     | flip_switch    |<----------------|  flip_sequencer   |<-- CODE[3:0], EN, RST_N
       |     | bootstrapped   |                 |  sky130_fd_sc_hd  |<-- CLK (gated 10 MHz)
       |     | 2 x lvt NMOS   |     +---------+ |                   |--> CLK_REQ
       |     | LX clamps      |     | holdoff |<--HOLD_CLR          |
       |     +------+---------+     |         |---HOLD------------->|
       |            |               +---------+ +-------------------+
       |            |                               ^           ^
   INN o------------+                         DET_P |           | DET_N
       |                                   +-----------+   +-----------+
  +----+-----------------+   INP --------->| comparator|   | comparator|<-------- INN
  | bridge, INP and INN  |                 +-----+-----+   +-----+-----+
  | clamps               |                       | IBIAS         | IBIAS
  +----------+-----------+                 +-----+---------------+-----+
             |                             | reference (beta multiplier)|
          VSTORE                           +---------------------------+
```

| Block | Source | Contents |
|---|---|---|
| bridge | xschem/bridge.sch | cross-coupled bridge, n-well on VSTORE, MOS clamps on INP and INN |
| flip_switch | xschem/flip_switch.sch, layout/flip_switch.tcl | two nfet_01v8_lvt in an isolated p-well, bootstrap, floating drivers, LX clamps, snubber. Its well junctions are in xschem/flip_switch_wells.sch |
| comparator | xschem/comparator.sch, layout/comparator.tcl | PMOS-input comparator with hysteresis, used twice |
| reference | xschem/reference.sch | beta multiplier with start-up, three outputs |
| holdoff | xschem/holdoff.sch | clockless blanking after each flip |
| flip_sequencer | rtl/flip_sequencer.sv | synthesised to sky130_fd_sc_hd and simulated as the kit's transistors |
| top | xschem/biasflip_rectifier.sch | the whole rectifier with its pins |

## Results

All figures below are from the schematic of every block (no layout is drawn yet), made by
the CI run of `.ci/run` on a clean clone on 2026-12-23 (`signoff run signoff/biasflip.toml`),
except where a row names another run. Limits are the specification's.

| Row | Figure by corner | Unit | Netlist |
|---|---|---|---|
| power_typical (at least 22) | tt_25C_1v80: 25.63, met | uW | schematic |
| power (at least 22, every corner) | tt_25C_1v80: 25.63; ss_n40C_1v50: 25.63; ff_85C_1v95: 6.25 from the harvest log, no value judged (crossing at 4.74 ms missed), pending | uW | schematic |
| power_stretch (at least 26) | tt_25C_1v80: 25.63, missed (stretch) | uW | schematic |
| flip_ratio (at least 0.55) | tt_25C_1v80: 0.6266 to 0.6268; ss_n40C_1v50: 0.6274 to 0.6284; ff_85C_1v95: 0.6141 to 0.6142 at three crossings, no value judged, pending | | schematic |
| flip_lag (-100 to 100) | tt_25C_1v80: 34.55 to 34.57; ss_n40C_1v50: 53.52 to 53.58; ff_85C_1v95: -31.59 to -25.65 at three crossings, no value judged, pending | us | schematic |
| supply_current (at most 3) | tt_25C_1v80: 0.652, met | uA | schematic |
| mismatch_flips (exactly 1) | ss_n40C_1v50, 80 runs: 1 in 78, 2 and 3 in two, pending | | schematic |
| mismatch_ratio (at least 0.45) | ss_n40C_1v50, 80 runs: 0.62 to 0.63 in 77, down to -1.00 in three, pending | | schematic |
| offset_sigma (at most 3) | tt_25C_1v80, 40 samples: 1.07, met on the schematic (the row asks for extracted) | mV | schematic |
| switch_resistance (at most 12) | ss_n40C_1v50, terminals at 0.1, 0.6 and 1.3 V, both directions: 8.36 to 8.45, met | Ohm | schematic |
| reference_startup (at most 500) | 0 at every corner, met | us | schematic |
| sequencer rows (widths, codes, order, request, blanking, crossings, extra flips, reset) | 0 errors, 16 codes checked, met | | RTL with the kit's cell models in Icarus |

The harvest bench flips at every crossing of its window, starting with INP high, so the
crossings alternate between flips started by DET_N and by DET_P:

| Crossing | Started by | tt_25C_1v80 ratio | lag (us) | ss_n40C_1v50 ratio | lag (us) | ff_85C_1v95 ratio | lag (us) |
|---|---|---|---|---|---|---|---|
| 0.30 ms | DET_N | 0.6268 | 34.57 | 0.6283 | 53.52 | 0.6141 | -25.65 |
| 2.52 ms | DET_P | 0.6266 | 34.56 | 0.6274 | 53.58 | 0.6142 | -31.59 |
| 4.74 ms | DET_N | 0.6268 | 34.55 | 0.6283 | 53.52 | no flip | no flip |
| 6.97 ms | DET_P | 0.6266 | 34.55 | 0.6274 | 53.58 | 0.6142 | -31.59 |

At typical, single_flip flips once at each polarity, with ratios of 0.6268 (polarity 1) and
0.6266 (polarity -1), and the comparator that did not start the flip is armed 223.8 and
224.0 us after it (arm_us). These figures are from `signoff sim signoff/biasflip.toml
single_flip --corner tt_25C_1v80 --samples 0 --at polarity=1,-1` on 2026-12-23, schematic,
made before the last two bench revisions (the 200 ns largest step and the pilot over the
whole swing of DET_P and DET_N), so they are not the CI run's.

With EN low (`make en-low`, doc/records/en_low.txt, schematic, tt_25C_1v80) no flip
happens, the bridge stays latched, and the storage feeds RP: its current is -1.16 uA
(-1.39 uW) over the same two cycles, with CP swinging to +-1.30 V. That record was made
one bench revision before the CI run (before the pilot covered the whole comparator swing).

Rows not met and parts not built yet are listed in signoff/pending, which CI prints.

## Running

Two commands cover daily work, from the repository root after `make all`:

    signoff sim signoff/biasflip.toml harvest --corner tt_25C_1v80    # typical harvest bench
    make test                                                         # the project's own tests

`make test` runs the known-waveform tests of the benches' measurement code (tests/, pytest and
ngspice). `make sequencer-bench` runs the self-checking sequencer bench in Icarus, and
`make en-low` records the storage current with EN low in doc/records/en_low.txt.
`make layout` draws flip_switch in Magic (build/layout/flip_switch.gds, part of `make all`), and
`make layout-png` redraws doc/flip_switch_layout.png from it. `signoff run signoff/flip_path.toml`
judges the drawn cell on its own.

The project needs `signoff`, the sign-off tool installed on the build machines. `.ci/run` builds
everything from source, runs `make test`, then `signoff run` on each configuration in signoff/,
and prints signoff/pending. The last line of a signoff run is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which holds every row not met yet and every part of the specification not built
yet.

`.ci/run` took 3048 s (51 min) on this machine (8 cores) for the run quoted above. That run
ended in SIGNOFF FAIL because the ff_85C_1v95 harvest and the three mismatch samples were not
yet in signoff/pending, and they were added after it. The harvest benches take 18 to 23
minutes each and the 80 mismatch runs of single_flip about 4 minutes each.
