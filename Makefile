PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists sequencer test clean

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

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
