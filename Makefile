PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM = HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt $(TOP_IS_SUBCKT)'
TOP_IS_SUBCKT := 1

CELLS := ratioed_inverter_small ratioed_inverter_large \
	ptap_ring_small ptap_ring_large nwell_ring_small nwell_ring_large
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all layouts netlists benches figures tests test signoff clean
.DELETE_ON_ERROR:

all: layouts netlists benches figures

layouts: $(GDS)
netlists: $(NETLISTS)
benches: build/bench/ratioed_tb.spice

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
build/netlist/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# TESTBENCHES
# A testbench is netlisted as a top level, not as a subcircuit.
build/bench/ratioed_tb.spice: TOP_IS_SUBCKT := 0
build/bench/ratioed_tb.spice: benches/ratioed/ratioed_tb.sch cells/xschemrc \
		$(wildcard cells/ratioed_inverter_*.sym) $(wildcard cells/ratioed_inverter_*.sch)
	@mkdir -p build/bench build/home/.xschem
	$(XSCHEM) -o build/bench $<
	@test -s $@
	@! grep -H 'IS MISSING' $@

# LIBRARY FIGURES AT TT
BENCHES := ratioed

figures: layouts netlists benches
	signoff sim signoff/primitives.toml $(BENCHES) --corner tt

tests: benches
	tclsh tests/run.tcl

test: layouts netlists benches tests
	signoff run signoff/primitives.toml

signoff: test

clean:
	rm -rf build
