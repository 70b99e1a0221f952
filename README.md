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

The comparator and flip_switch are drawn in Magic and pass DRC and LVS
(`signoff run signoff/flip_path.toml`). In the main configuration (`signoff/biasflip.toml`)
the whole-block benches simulate the extracted comparator and the schematics of every other
block, including flip_switch, whose extracted netlist doubles the run time of those benches
(design notes, and the pending list). The figures below are from the CI run of `.ci/run` on a
clean clone on 2026-12-23, except where a row names another run. Limits are the
specification's.

| Row | Figure by corner | Unit | Netlist |
|---|---|---|---|
| power_typical (at least 22) | tt_25C_1v80: 25.62, met | uW | comparator extracted, rest schematic |
| power (at least 22, every corner) | tt_25C_1v80: 25.62; ss_n40C_1v50: 25.61; ff_85C_1v95: 25.27, met | uW | comparator extracted, rest schematic |
| power_stretch (at least 26) | tt_25C_1v80: 25.62, missed (stretch) | uW | comparator extracted, rest schematic |
| flip_ratio (at least 0.55) | tt_25C_1v80: 0.6259 to 0.6264; ss_n40C_1v50: 0.6269 to 0.6275; ff_85C_1v95: 0.6138 to 0.6139, met | | comparator extracted, rest schematic |
| flip_lag (-100 to 100) | tt_25C_1v80: 38.89 to 38.91; ss_n40C_1v50: 58.91 to 58.97; ff_85C_1v95: 25.10 to 30.91, met | us | comparator extracted, rest schematic |
| supply_current (at most 3) | tt_25C_1v80: 0.653, met | uA | comparator extracted, rest schematic |
| mismatch_flips (exactly 1) | ss_n40C_1v50, 80 runs: 1 in 78, 2 in polarity 1 sample 23 and polarity -1 sample 32. With the pilot held through the hold-off (run below): 1 in all 80 | | comparator extracted, rest schematic |
| mismatch_ratio (at least 0.45) | ss_n40C_1v50, 80 runs: 0.626 to 0.628 in 79, -0.95 in polarity -1 sample 18. With the pilot held through the hold-off: 0.627 to 0.628 in all 80 | | comparator extracted, rest schematic |
| offset_sigma (at most 3) | tt_25C_1v80, 40 samples: 0.84 in the rectifier's bench (biased by the reference), 0.97 in flip_path's bench (biased through a kit resistor), met | mV | extracted |
| switch_resistance (at most 12) | ss_n40C_1v50, terminals at 0.1, 0.6 and 1.3 V, both directions: 7.23 to 7.71 extracted (flip_path), 8.36 to 8.45 on the schematic (main configuration), met | Ohm | extracted and schematic |
| reference_startup (at most 500) | 0 at every corner, met | us | schematic |
| sequencer rows (widths, codes, order, request, blanking, crossings, extra flips, reset) | 0 errors, 16 codes checked, met | | RTL with the kit's cell models in Icarus |

The harvest bench flips once at every crossing of its window, starting with INP high, so the
crossings alternate between flips started by DET_N and by DET_P:

| Crossing | Started by | tt_25C_1v80 ratio | lag (us) | ss_n40C_1v50 ratio | lag (us) | ff_85C_1v95 ratio | lag (us) |
|---|---|---|---|---|---|---|---|
| 0.30 ms | DET_N | 0.6264 | 38.91 | 0.6275 | 58.91 | 0.6139 | 30.91 |
| 2.52 ms | DET_P | 0.6259 | 38.90 | 0.6270 | 58.97 | 0.6138 | 25.10 |
| 4.74 ms | DET_N | 0.6264 | 38.89 | 0.6275 | 58.91 | 0.6139 | 30.89 |
| 6.97 ms | DET_P | 0.6259 | 38.90 | 0.6269 | 58.97 | 0.6138 | 25.10 |

The project's own rows for widths far from the half period run single_flip at
ss_n40C_1v50. Every run at VSTORE 1.0 V stops without figures, because its crossing comes
about 280 us late there (design notes). The runs at VSTORE 1.4 V flip once with the pins
within -0.73 V and VSTORE + 0.72 V, but at CODE 0 and 8 a conducting switch device sees up to
66 mV more than VDD. With RST_N taken low at the ring's peak, the diode-side gate opens 15.0
to 15.1 us before the other, and the pins stay within -0.36 V and VSTORE + 0.12 V. The drawn
comparator recovers from the clamps in 3.60 us at tt_25C_1v80, 3.09 us at ss_n40C_1v50 and
2.90 us at ff_85C_1v95, against 3 us. Those rows that fail stand in signoff/pending.

With EN low (`make en-low`, doc/records/en_low.txt, schematic, tt_25C_1v80) no flip
happens, the bridge stays latched, and the storage feeds RP: its current is -1.16 uA
(-1.39 uW) over the same two cycles, with CP swinging to +-1.30 V. That record was made
with an earlier bench and bridge (before the pilot's ramps and the bridge's nfet clamps), so
it is not this CI run's.

### Power-up and mode changes

These runs are outside CI, at tt_25C_1v80, with every block as its schematic except the
comparator and flip_switch, which are extracted. They were made while the main configuration still gave flip_switch
its layout. The make targets now run the main configuration, where flip_switch is its
schematic, and say so in the record they write. Each make target writes its record in
doc/records/ with the command that made it. Both decks use the shared whole-block bench and
turn its VDD, RST_N or EN source into a ramp or pulse with `alter`, so the bench stays as the
other decks use it.

`make power-up` (tb/power_up.spice) ramps VDD from 0 V in 10 us through the bench's 10 Ohm,
with the harvester running and CP charged from the start, and releases RST_N 20 us after the
ramp. The pilot holds the step near 50 ps while DET_P, DET_N or HOLD is between the rails,
which lasts the whole ramp, so a 100 us ramp would cost about two million steps. The three
crossings in the record each get exactly one flip:

| Crossing | Flip starts | Lag (us) | Flip ratio |
|---|---|---|---|
| 0.30 ms | 338.72 us | 38.72 | 0.6525 |
| 2.52 ms | 2560.9 us | 38.69 | 0.6516 |
| 4.74 ms | 4783.1 us | 38.70 | 0.6525 |

Note that the comparators' bias line (IBIAS_P) was within 1 % of its final level 19.1 us after
the start, before RST_N rose at 30.0 us, so this run does not release reset ahead of a
settling reference. A reset delay of a few microseconds after the ramp is needed for that, and
has not been run. The run took 2351 s.

`make mode-change` (tb/mode_change.spice) drops EN at 240.1 us, 0.79 us into the width of the
first flip (which starts at 239.31 us), and in a second run at 245 us, in the hold-off after
that flip with ON_LX still closed and CLK_REQ low. EN rises again 50 us later in both runs.
Every later crossing gets exactly one flip:

| EN falls | Flips at crossings 1, 2, 3 | Lag (us) | Flip ratio |
|---|---|---|---|
| 240.1 us, inside the width | 1, 1, 1 | 39.31, 38.71, 38.70 | -0.095, 0.6516, 0.6525 |
| 245 us, inside the hold-off | 1, 1, 1 | 39.31, 38.71, 38.70 | 0.6525, 0.6516, 0.6525 |

The ratio of the interrupted flip is read 50 ns after its diode-side gate opened early, so it
is CP's voltage in mid-ring, not where the body diode ends the ring. The two runs took 2300 s.

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, from tb/crossings.toml:
slow and cold, fast and hot at 1.5 V, and passives against transistors, then single_flip at
VSTORE 1.0 and 1.4 V at typical. single_flip runs at polarity 1 and CODE 8. The rows of that
file hold the specification's figures and those of the architecture (hold-off of at least
3 us). The comparator and flip_switch are extracted, and the record is
doc/records/crossings.txt.

| Figure | ss_n40C_1v50 | ff_85C_1v50 | ss_n40C_1v50, res and cap low | ff_85C_1v95, res and cap high |
|---|---|---|---|---|
| ron_ohm (at most 12) | 7.23 to 7.71 | 9.86 to 10.51 | 7.29 to 7.80 | 7.80 to 7.97 |
| settle_us (at most 500) | 0 | 0 | 0 | 0 |
| ibias_final_na | 71.1 | 120.6 | 96.4 | 90.8 |
| hold_us (at least 3) | 12.61 to 12.62 | 5.52 | 7.32 | 11.79 to 11.84 |
| comparator recovery_us | 3.09 | 2.78 | 3.09 | 3.82 |
| comparator delay_us | 8.74 | 5.95 | 7.24 | 7.17 |
| offset_mv | 0.61 | -0.19 | 0.64 | -0.10 |
| single_flip flips (exactly 1) | timed out | 1 | timed out | 1 |
| single_flip flip_ratio (at least 0.55) | timed out | 0.591 | timed out | 0.640 |
| single_flip flip_lag_us (-100 to 100) | timed out | -20.9 | timed out | -17.9 |

At typical, single_flip flips once at both storage levels:

| VSTORE (V) | flips | flip_ratio | flip_lag_us | arm_us | INP range (V) | boot_max_v |
|---|---|---|---|---|---|---|
| 1.0 | 1 | 0.6537 | 95.12 | not armed before the record ends | -0.395 to 1.337 | 2.49 |
| 1.4 | 1 | 0.6521 | 22.60 | 158.1 | -0.112 to 1.764 | 3.08 |

The lag at VSTORE 1.0 is 4.9 us inside the specification's 100 us, against 38.7 us at 1.2 V, and
has not been run at the slow corner. The slow single_flip runs reached the bench's 20 minute
limit and gave no figure, so neither slow crossing shows a flip. The fast runs flip once within
every limit. At CODE 8 their inputs rise above VSTORE + 0.2 V during the flip (INP 1.54 V at
ff_85C_1v50, 1.51 V at ff_85C_1v95 with res and cap high), and the largest drain-to-gate voltage
of the INN device (1.54 and 1.96 V) is above VDD. The architecture states both bounds for CODE 0
only. The corners took 3884 s and the two storage levels 624 s.

Rows not met and parts not built yet are listed in signoff/pending, which CI prints.

## Running

Two commands cover daily work, from the repository root after `make all`:

    signoff sim signoff/biasflip.toml harvest --corner tt_25C_1v80    # typical harvest bench
    make test                                                         # the project's own tests

`make test` runs the known-waveform tests of the benches' measurement code (tests/, pytest and
ngspice). `make sequencer-bench` runs the self-checking sequencer bench in Icarus, and
`make en-low` records the storage current with EN low in doc/records/en_low.txt.
`make power-up`, `make mode-change` and `make crossings` write doc/records/power_up.txt,
mode_change.txt and crossings.txt. They take from 40 minutes to over an hour each with one core
(`JOBS=2` runs two simulations at once where a target has several).
`make layout` draws the comparator and flip_switch in Magic (build/layout/, part of `make all`),
and `make layout-png` redraws doc/comparator_layout.png and doc/flip_switch_layout.png from
them. `signoff run signoff/flip_path.toml` judges the two drawn cells on their own: DRC, LVS,
extraction, the comparator's offset on a bench that biases it through a kit resistor, and the
switch's resistance. doc/datasheet.rst describes the block for its users.

The project needs `signoff`, the sign-off tool installed on the build machines. `.ci/run` builds
everything from source, runs `make test`, then `signoff run` on each configuration in signoff/,
and prints signoff/pending. The last line of a signoff run is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which holds every row not met yet and every part of the specification not built
yet.

`.ci/run` took 4460 s (74 min) on this machine (8 cores) for the run quoted above, with
other simulations sharing the cores for its first 45 minutes. It ended in SIGNOFF FAIL for the
main configuration because three of the 80 mismatch runs failed (mismatch_flips and
mismatch_ratio), and SIGNOFF PASS for flip_path.
The run was made on commit dceecc7. After it, the bench's pilot was also held on while the
hold-off runs, which mends the three failing mismatch runs: `signoff sim
signoff/biasflip.toml single_flip --corner ss_n40C_1v50 --samples 40 --at polarity=1,-1`
on 2026-12-23 with that bench gives one flip in each of the 80 runs, with ratios of 0.627 to
0.628. The other benches have not been run again with that bench. The commits after it add notes and records, the power-up and mode-change benches (which no row uses, so CI does not run them),
and their known-waveform tests, which `make test` passes. The harvest benches take about
30 minutes each and the mismatch runs of single_flip 4 to 5 minutes each.
