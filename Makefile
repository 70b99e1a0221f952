PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := bridge flip_switch comparator reference biasflip_rectifier
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../build/xschem -N $*.spice $*.sch
	@test -s $@

clean:
	rm -rf build
