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
| bridge | xschem/bridge.sch | cross-coupled bridge (lvt pfets, n-well on VSTORE), MOS clamps on INP and INN |
| flip_switch | xschem/flip_switch.sch, layout/flip_switch.tcl | two nfet_01v8_lvt in an isolated p-well on a deep n-well, both on the common source, bootstrap, floating drivers, standard-threshold LX clamps, snubber. The deep n-well's junction to the substrate, which Magic does not extract, is in xschem/flip_switch_wells.sch |
| comparator | xschem/comparator.sch, layout/comparator.tcl | PMOS-input comparator with hysteresis, used twice |
| reference | xschem/reference.sch | beta multiplier with start-up, three outputs |
| holdoff | xschem/holdoff.sch | clockless blanking after each flip |
| flip_sequencer | rtl/flip_sequencer.sv | synthesised to sky130_fd_sc_hd and simulated as the kit's transistors |
| top | xschem/biasflip_rectifier.sch | the whole rectifier with its pins |
| model | model/biasflip_rectifier.sv | real-number model with the harvester, the ring, the bridge's latch state and the sequencer's RTL, for Icarus |

## Results

The comparator and flip_switch are drawn in Magic and pass DRC and LVS
(`signoff run signoff/flip_path.toml`), and the main configuration (`signoff/biasflip.toml`)
simulates both extracted in every whole-block bench, with the schematics of the other blocks.
The figures below name their runs. *CI* is the `.ci/run` of 01a5368 on a clean clone with an
empty HOME on 2026-12-24 (its end is given below the table). Limits are the specification's.

| Row | Figure | Unit | Netlist, run |
|---|---|---|---|
| power_typical (at least 22) | tt_25C_1v80: 25.93, met | uW | comparator and switch extracted; CI |
| power (at least 22, every corner) | tt_25C_1v80: 25.93; ss_n40C_1v50: 26.01; ff_85C_1v95: 25.74, met; four flips in each | uW | comparator and switch extracted; CI |
| power_stretch (at least 26) | tt_25C_1v80: 25.93, missed (stretch) | uW | comparator and switch extracted; CI |
| flip_ratio (at least 0.55) | tt_25C_1v80: 0.6776 to 0.6787; ss_n40C_1v50: 0.6795 to 0.6801; ff_85C_1v95: 0.6651 to 0.6668, every crossing | | comparator and switch extracted; CI |
| flip_lag (-100 to 100) | tt_25C_1v80: 19.66 to 19.70; ss_n40C_1v50: 21.00 to 21.04; ff_85C_1v95: 16.88 to 16.89, every crossing | us | comparator and switch extracted; CI |
| supply_current (at most 3) | tt_25C_1v80: 0.84, met | uA | comparator and switch extracted; CI |
| mismatch_flips (exactly 1), mismatch_ratio (at least 0.45) | one flip in each of the 80 runs (40 samples, both polarities, ss_n40C_1v50), ratios 0.6794 to 0.6804 | | comparator and switch extracted; CI |
| switch_resistance (at most 12) | ss_n40C_1v50: 6.28 to 6.32 extracted (flip_path and the main configuration) | Ohm | extracted; CI |
| switch_stress (own row, at least 0) | ss_n40C_1v50 and ff_85C_1v95, CODE 0 and 8, VSTORE 1.4 V: missed, -0.061 V at worst in make off-tune and the CI run of 7caa595 on 2026-12-25 (pending) | V | comparator and switch extracted; CI |
| flip_path's own rows on flip_switch | sag 2.76 to 3.36 % (at most 5), gate turn-on 4.2 to 10.4 ns (at most 15), LX clamp leakage up to 3.1 nA at ff_85C_1v95 (at most 50), at every corner | | extracted; CI |

Figures of the other rows (model_agreement, comparator_recovery, offset_sigma, reset, flow and
sequencer rows) are in the CI log; the model, reset test, flow and sequencer bench were not
changed here.

Faults: a sequencer width slip (sequencer_widths), the reference's core device entered with
its finger width (reference_startup), a switch device entered with L 1.8 um for 0.18 um
(switch_resistance: 21 to 99 Ohm at ss_n40C_1v50 in a switch_ron run of the patched copy,
against 12, schematic), and a comparator dummy on VDD in the drawn layout (LVS in flip_path).

The project's rows for widths far from the half period and for a reset at the ring's peak
(tb/off_tune.toml) run outside CI in `make off-tune`, at ss_n40C_1v50 and ff_85C_1v95. On the
drawn switch every case flips once, and the CODE 0 low pin row and the switch's stress are
missed (signoff/pending, design notes). switch_stress at VSTORE 1.4 V stays a row of CI at
both corners.

## Records outside CI

Each make target writes its record in doc/records/ with the command that made it, and the
record names its netlists and date.

| Target | Record | What it shows |
|---|---|---|
| `make power-up` | power_up.txt | VDD ramped in 10 us with the harvester running and RST_N released 2 us (reference still settling, bias within 1 % only at 19.1 us) and 20 us after the ramp: one flip at each of the three crossings in both runs, lag 19.7 us, ratio 0.628 to 0.629. Made on 2026-12-24 with the switch's earlier schematic, before the redraw, and not run again since |
| `make mode-change` | mode_change.txt | EN dropped 0.8 us into the first width (which it ends at once, ratio -0.03) and inside the hold-off 4 us after the width, then raised 50 us later: one flip at each later crossing, ratio 0.628 to 0.629. Made on 2026-12-24 with the switch's earlier schematic, before the redraw, and not run again since |
| `make en-low` | en_low.txt | EN low: no flip, -1.39 uW from the storage into RP. Made with an earlier bridge |
| `make crossings` | crossings.txt | each block's shortest bench at ss_n40C_1v50, ff_85C_1v50 and both passives-against-transistors corners, and single_flip at VSTORE 1.0 and 1.4 V: every row met (switch 6.28 to 8.64 Ohm, ratio 0.623 to 0.678, recovery 1.79 to 2.16 us). Made on 2026-12-24 on the drawn switch |
| `make model-codes` | model_codes.txt | model bench at CODE 0, 4, 12 and 15, tt_25C_1v80: model against transistor power, 0.23 to 0.39 % apart (transistors 22.50 to 24.88 uW). Made on 2026-12-24 with the switch's earlier schematic, before the redraw, and not run again since |
| `make model-curves` | model_curves.txt | model power against VSTORE and CODE with the parameters of model-codes, and the datasheet's two curves, made on 2026-12-24 from parameters measured on the switch's earlier schematic |
| `make flip-waveform` | doc/flip_waveform.png | one flip of a transistor run (tt_25C_1v80, CODE 8, VSTORE 1.4 V), made on 2026-12-24 with the switch's earlier schematic, before the redraw, and not run again since |
| `make off-tune` | off_tune.txt | tb/off_tune.toml at ss_n40C_1v50 and ff_85C_1v95: one flip in every case; CODE 0 pins down to -0.471 V at ss_n40C_1v50 against -0.3 V, missed, and up to VSTORE + 0.118 V against VSTORE + 0.2 V, met; CODE 0 and 15 pins within -0.730 V and VSTORE + 0.712 V; switch stress -0.061 to -0.018 V, missed. Made on 2026-12-25 on the drawn switch (1083 s with 8 jobs) |
| `make width-end` | width_end.txt | single_flip at CODE 7, 8 and 9 at the three corners (inductor current at the opening, energy of one flip) and the harvest at CODE 7, 8 and 9 at tt_25C_1v80: 25.86, 25.93 and 25.88 uW. Made on 2026-12-24 on the drawn switch |

## Running

Two commands cover daily work, from the repository root after `make all`:

    signoff sim signoff/biasflip.toml harvest --corner tt_25C_1v80    # typical harvest bench
    make test                                                         # the project's own tests

`make test` runs the tests of the project's measurement code (tests/, pytest, ngspice and
Icarus). `make sequencer-bench` runs the self-checking sequencer bench in Icarus,
`make reset-test` the synthesised sequencer from power-up with the kit's cell models, and
`make flow` takes the sequencer through the kit's stock OpenROAD flow (flow/). `make layout`
draws the comparator and flip_switch in Magic, and `make layout-png` redraws their pictures.
The record targets above take from a few minutes (model-curves) to over an hour (crossings)
with one core; `JOBS=N` runs N simulations at once where a target has several. The model's
curves need matplotlib. doc/datasheet.rst describes the block for its users.

The project needs `signoff`, the sign-off tool installed on the build machines. `.ci/run` builds
everything from source, runs `make test`, then `signoff run` on each configuration in signoff/,
and prints signoff/pending. The last line of a signoff run is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which holds every row not met yet and every part of the specification not built
yet.

`.ci/run` prints its CPU time in core-minutes and its run time at the end. The clean-clone
run of 01a5368 on 2026-12-24 took longer than an hour on this machine (8 cores, with other runs
of this session loading it in its first minutes), and the clean-clone runs of 7caa595 and
e5250cd on 2026-12-25 took 4216 s and 4903 s (468 and 527 core-minutes): the 80 single_flip mismatch runs at
ss_n40C_1v50 carry most of it. The off-tune and reset rows moved out to `make off-tune`, and a
slower pilot tone that would have cut the runs by a fifth lost clock edges at ff_85C_1v95
(design notes), so CI is still over the hour it aims at.
