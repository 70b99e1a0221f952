PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists sequencer sequencer-bench en-low test clean

all: netlists sequencer

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../build/xschem -N $*.spice $*.sch
	@test -s $@

sequencer: build/rtl/flip_sequencer.spice

build/rtl/flip_sequencer.v: rtl/flip_sequencer.sv scripts/synth_sequencer.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl > build/synth_sequencer.log 2>&1 || \
	  { tail -n 30 build/synth_sequencer.log; exit 1; }

build/rtl/flip_sequencer.spice: build/rtl/flip_sequencer.v scripts/write_sequencer_spice.tcl
	openroad -no_init -exit scripts/write_sequencer_spice.tcl > build/write_sequencer_spice.log 2>&1 || \
	  { tail -n 30 build/write_sequencer_spice.log; exit 1; }
	@test -s $@

# the arming latches are kit cells, so the kit's functional models come along
sequencer-bench:
	@mkdir -p build/sim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/sim/sequencer_bench.vvp \
	  tb/sequencer_bench.sv rtl/flip_sequencer.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/sim/sequencer_bench.vvp

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# storage current with EN low, recorded with its run's log
en-low:
	@mkdir -p doc/records
	signoff sim signoff/biasflip.toml en_low --corner tt_25C_1v80 --samples 0 | tee doc/records/en_low.txt
