PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := ratioed_inverter_small ratioed_inverter_large
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all layouts netlists figures test signoff clean
.DELETE_ON_ERROR:

all: layouts netlists figures

layouts: $(GDS)
netlists: $(NETLISTS)

# LAYOUT
# Each cell is drawn in a folder of its own, because the kit's device
# generator names its cells at random and parallel builds share nothing.
build/gds/%.gds: lib/build.tcl lib/common.tcl lib/examples.tcl $(wildcard lib/*.tcl)
	@rm -rf build/mag/$*
	@mkdir -p build/mag/$* build/gds
	cd build/mag/$* && CELL=$* $(MAGIC) $(CURDIR)/lib/build.tcl > build.out 2>&1 \
		|| { cat build.out; exit 1; }
	@test -s build/mag/$*/$*.gds || { cat build/mag/$*/build.out; exit 1; }
	cp build/mag/$*/$*.gds $@

# SCHEMATIC NETLISTS
build/netlist/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

figures: layouts netlists
	signoff run signoff/primitives.toml --only spec | tail -n 30

test: layouts netlists
	signoff run signoff/primitives.toml

signoff: test

clean:
	rm -rf build
