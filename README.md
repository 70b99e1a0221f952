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
(`signoff run signoff/flip_path.toml`). In the main configuration (`signoff/biasflip.toml`)
the whole-block benches simulate the extracted comparator and the schematics of every other
block, including flip_switch, whose extracted netlist slows those benches several times
(design notes, and the pending list). The figures below name their runs. *CI* is the `.ci/run`
of e5c71ff on a clean clone with an empty HOME on 2026-12-24, which ended with biasflip
SIGNOFF OPEN (switch_stress, listed in signoff/pending) and flip_path SIGNOFF PASS. The commits
after it change documents, records and the wording of one pending row only. Limits are the specification's.

| Row | Figure | Unit | Netlist, run |
|---|---|---|---|
| power_typical (at least 22) | tt_25C_1v80: 25.65, met | uW | comparator extracted, rest schematic; CI |
| power (at least 22, every corner) | tt_25C_1v80: 25.65; ss_n40C_1v50: 25.69; ff_85C_1v95: 25.25, met; four flips in each | uW | comparator extracted, rest schematic; CI |
| power_stretch (at least 26) | tt_25C_1v80: 25.65, missed (stretch) | uW | comparator extracted, rest schematic; CI |
| flip_ratio (at least 0.55) | tt_25C_1v80: 0.6283 to 0.6288; ss_n40C_1v50: 0.6288 to 0.6290; ff_85C_1v95: 0.6160 to 0.6166, every crossing | | comparator extracted, rest schematic; CI |
| flip_lag (-100 to 100) | tt_25C_1v80: 19.65 to 19.66; ss_n40C_1v50: 21.00 to 21.04; ff_85C_1v95: 11.15 to 16.89, every crossing | us | comparator extracted, rest schematic; CI |
| supply_current (at most 3) | tt_25C_1v80: 0.84, met | uA | comparator extracted, rest schematic; CI |
| mismatch_flips (exactly 1), mismatch_ratio (at least 0.45) | one flip in each of the 80 runs (40 samples, both polarities, ss_n40C_1v50), ratios 0.6285 to 0.6292 | | comparator extracted, rest schematic; CI |
| model_agreement (at most 10) | tt_25C_1v80: 0.39 at CODE 8 (model 25.55 uW, transistors 25.65 uW); 0.23 to 0.39 at CODE 0, 4, 12 and 15 | % | model against transistors (comparator extracted, rest schematic); CI and `make model-codes` of 2026-12-24 |
| comparator_recovery (at most 3, own row) | 1.76 to 2.15 over tt, ss and ff | us | extracted comparator, comparator_offset; CI |
| offset_sigma (at most 3) | 1.06 in the rectifier's comparator_offset, 1.04 in flip_path's bench (40 samples each) | mV | extracted comparator; CI |
| switch_resistance (at most 12) | ss_n40C_1v50: 8.36 to 8.45 on the schematic in the main configuration; 7.23 to 7.71 extracted (flip_path) | Ohm | schematic and extracted; CI |
| own single_flip rows at ss_n40C_1v50 | one flip in every case; pins -0.73 V to VSTORE + 0.72 V at CODE 0 and 15; CODE 0 within -0.233 V and VSTORE + 0.189 V; RST_N low at the ring's peak: second gate 15.0 to 15.1 us after the first, pins -0.23 V to VSTORE + 0.22 V; switch_stress -0.033 to -0.065 V, missed | | schematic, single_flip; CI |
| reset_unknowns, reset_outputs | 0 unknown of 4 outputs after reset and the first hold-off | | synthesised netlist, kit cell models, Icarus; CI |
| flow_setup_slack, flow_hold_slack, flow_violations | setup 54.05 ns, hold 0.192 ns (worst of ss_n40C_1v44 and ff_n40C_1v95, 5 % derate), 0 violations | | routed sequencer, stock OpenROAD flow; CI |
| sequencer rows | 0 errors, 16 codes checked | | RTL with the kit's cell models in Icarus; CI |

Faults: a sequencer width slip (sequencer_widths), the reference's core device entered with
its finger width (reference_startup), a switch device entered with L 1.8 um for 0.18 um
(switch_resistance: 21 to 99 Ohm at ss_n40C_1v50 in a switch_ron run of the patched copy,
against 12, schematic), and a comparator dummy on VDD in the drawn layout (LVS in flip_path).

The project's rows for widths far from the half period and for a reset at the ring's peak
(tb/off_tune.toml) run outside CI in `make off-tune`, at ss_n40C_1v50 and ff_85C_1v95. On the
drawn switch every case flips once, and the CODE 0 pin rows and the switch's stress are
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
| `make off-tune` | off_tune.txt | tb/off_tune.toml at ss_n40C_1v50 and ff_85C_1v95: one flip in every case; CODE 0 pins -0.595 V and VSTORE + 0.622 V at ff_85C_1v95, against -0.3 V and VSTORE + 0.2 V, missed; switch stress -0.045 to -0.010 V, missed. Made on 2026-12-24 on the drawn switch |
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

The clean-clone CI run of e5c71ff took 4389 s on this machine (8 cores, nothing else
running), 4300 s of it in the spec check of signoff/biasflip.toml: the 94 single_flip runs at
ss_n40C_1v50 (80 of them the mismatch rows), three harvests and the model bench's harvest.
That is over the 30 minutes the flip-path issue aims at; every one of those runs is a locked
row or one of the project's rows for widths far from the half period, so none was moved out.
