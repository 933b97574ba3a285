PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM = HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt $(TOP_IS_SUBCKT)$(XSCHEM_VARS)'
TOP_IS_SUBCKT := 1
XSCHEM_VARS :=

CELLS := ratioed_inverter_small ratioed_inverter_large \
	ptap_ring_small ptap_ring_large nwell_ring_small nwell_ring_large \
	centroid_pair_small centroid_pair_large cascode_mirror_small cascode_mirror_large \
	mim_array_small mim_array_large trim_string_small trim_string_large \
	pnp_bias_small pnp_bias_large dnwell_ring_small dnwell_ring_large
# The guard's own cells, drawn by the same generators but not examples of
# the library, so signoff/primitives.toml does not list them.
GUARD_CELLS := ratioed_det_p ratioed_det_n cmp_pair cmp_load bias_sink bias_r1 bias_r2 rc_string
BENCHES := ratioed pair mirror trim mim pnp
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# The guard's schematic netlist holds every block below it.
GUARD_BLOCKS := guard det window upper cmp cmp_pair cmp_load ratioed_det_p ratioed_det_n \
	trimcal trim_shift rc_string bias bias_r1 bias_r2 bias_sink
GUARD_BENCHES := trip cmp upper trimcal bias
# Drawn cells that the bias and trimcal benches take from their extractions
EXTRACTED := bias_r1 bias_r2 bias_sink rc_string mim_array_small

.PHONY: all layouts netlists benches extracted system figures bench plots survey trim-plot tests test signoff pvt clean
.DELETE_ON_ERROR:

all: layouts netlists benches figures

layouts: $(GDS) $(GUARD_CELLS:%=build/gds/%.gds)
netlists: $(NETLISTS) $(GUARD_BLOCKS:%=build/netlist/%.spice)
benches: $(BENCHES:%=build/bench/%_tb.spice) $(GUARD_BENCHES:%=build/bench/%_tb.spice) system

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

# EXTRACTED NETLISTS
extracted: $(EXTRACTED:%=build/gds/%.gds)
	signoff extract signoff/guard.toml $(EXTRACTED)

# SCHEMATIC NETLISTS
build/netlist/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# TESTBENCHES
# A testbench is netlisted as a top level, not as a subcircuit.
build/bench/%_tb.spice: TOP_IS_SUBCKT := 0
# Each bench lives in benches/NAME/, so its folder comes from the stem.
.SECONDEXPANSION:
build/bench/%_tb.spice: benches/$$*/$$*_tb.sch cells/xschemrc $(wildcard cells/*.sym cells/*.sch)
	@mkdir -p build/bench build/home/.xschem
	$(XSCHEM) -o build/bench $<
	@test -s $@
	@! grep -H 'IS MISSING' $@

# SYSTEM TESTBENCH
# One schematic gives a deck for each stimulus and pad fill. The stimulus
# and the fill are chosen when the schematic is netlisted.
# The guard fill has control decks of its own (STIMULUS_guard.control).
SYSTEM_BENCHES := eop_none eop_standin jk_none jk_standin
GUARD_SYSTEM_BENCHES := eop_guard jk_guard
SYSTEM_DECKS := $(SYSTEM_BENCHES:%=build/bench/system_%.spice) \
	$(GUARD_SYSTEM_BENCHES:%=build/bench/system_%.spice)
SYSTEM_INPUTS := build/bench/system_eop.stim build/bench/system_jk.stim \
	build/bench/pad_fill_none.spice build/bench/pad_fill_standin.spice \
	build/bench/pad_fill_guard.spice

system: $(SYSTEM_DECKS) $(SYSTEM_INPUTS)

build/bench/system_%.stim: benches/system/stimulus.tcl
	@mkdir -p build/bench
	tclsh $< $* $@

build/bench/pad_fill_%.spice: benches/system/pad_fill_%.sch cells/xschemrc $(wildcard cells/*.sch cells/*.sym) \
		$(wildcard benches/system/*.sym)
	@mkdir -p build/bench build/home/.xschem
	$(XSCHEM) -o build/bench $<
	@test -s $@

$(SYSTEM_DECKS): TOP_IS_SUBCKT := 0
$(SYSTEM_DECKS): XSCHEM_VARS = ; set bench_stimulus $(word 1,$(subst _, ,$*)); set bench_fill $(word 2,$(subst _, ,$*)); \
	set bench_control $(word 1,$(subst _, ,$*))$(if $(filter guard,$(word 2,$(subst _, ,$*))),_guard)
$(SYSTEM_DECKS): build/bench/system_%.spice: benches/system/system_tb.sch cells/xschemrc \
		$(wildcard benches/system/*.sym benches/system/*.sch)
	@rm -rf build/bench/$*
	@mkdir -p build/bench/$* build/home/.xschem
	$(XSCHEM) -o build/bench/$* $<
	@! grep -H 'IS MISSING' build/bench/$*/system_tb.spice
	mv build/bench/$*/system_tb.spice $@
	@rm -rf build/bench/$*

# DISABLED REFERENCE
# Every fill and stimulus at the three CI corners, both rise times and the
# three TX resistances. `make` runs the stand-in at tt only.
SYSTEM_AT := --at trise=4n,20n --at rtx=42.75,45,47.25
SYSTEM_CORNERS := tt ss_cold_low ff_hot_high

bench: system
	@rm -rf build/bench/runs
	for bench in $(SYSTEM_BENCHES); do \
		for corner in $(SYSTEM_CORNERS); do \
			signoff sim signoff/system.toml $$bench --corner $$corner $(SYSTEM_AT) || exit 1; \
			mkdir -p build/bench/runs/$$bench/$$corner; \
			cp -r build/signoff/system.sim.$$bench/spec/$$bench/. build/bench/runs/$$bench/$$corner/; \
		done; \
	done
	tclsh benches/system/table.tcl build/bench/runs

# PLOTS FOR THE TESTBENCH NOTE
# Drawn from the stand-in at tt with 4 ns edges. ngspice exits 1 on a deck
# that holds no circuit, so its log is read instead of its exit code.
# rsvg-convert comes from Debian's librsvg2-bin and is needed here only.
plots: system
	signoff sim signoff/system.toml eop_standin --corner tt --at trise=4n
	signoff sim signoff/system.toml jk_standin --corner tt --at trise=4n
	@mkdir -p build/plots doc/plots
	cd build/plots && rm -f *.svg && { ngspice -b $(CURDIR)/benches/system/plots.spice > plots.log 2>&1 || true; }
	@! grep -H -E 'No such file|no data read|no such vector|not defined' build/plots/plots.log
	for plot in scenario1 scenario2 traffic; do \
		sed 's/Helvetica/DejaVu Sans/g' build/plots/$$plot.svg > build/plots/$$plot.fixed.svg && \
		rsvg-convert -b white -o doc/plots/$$plot.png build/plots/$$plot.fixed.svg || exit 1; \
	done

# CHANNEL SURVEY
# The guard's eop deck at the three CI corners and both rise times over
# other connectors and long traces, outside CI. signoff sim exits 1 here
# because the rows it reads are not printed yet, so survey.tcl judges the
# runs instead. One channel value at a time keeps each batch to the six
# runs of CI, within the bench's minutes.
SURVEY_CHANNELS := lconn=1.5n,4.5n,6n td_long=1.2n,3n

survey: netlists benches
	@rm -rf build/survey
	@mkdir -p build/survey
	for channel in $(SURVEY_CHANNELS); do \
		for value in $$(echo $${channel#*=} | tr , ' '); do \
			signoff sim signoff/guard.toml eop --at trise=4n,20n --at $${channel%%=*}=$$value; \
			for run in build/signoff/guard.sim.eop/spec/eop/*/; do \
				mkdir -p build/survey/$$(basename $$run) && cp $$run*.log build/survey/$$(basename $$run)/ || exit 1; \
			done; \
		done; \
	done
	tclsh benches/system/survey.tcl build/survey $(SURVEY_CHANNELS)

# TRIM STRING PLOT
# Resistance against code of both extracted strings at the three corners,
# drawn like the plots above.
TRIM_CORNERS := tt ss_cold_low ff_hot_high

trim-plot: layouts netlists build/bench/trim_tb.spice
	@rm -rf build/trim_plot
	for corner in $(TRIM_CORNERS); do \
		signoff sim signoff/primitives.toml trim --corner $$corner || exit 1; \
		mkdir -p build/trim_plot/$$corner; \
		cp build/signoff/primitives.sim.trim/spec/trim/$$corner/trim_codes.raw build/trim_plot/$$corner/ || exit 1; \
	done
	@mkdir -p doc/plots
	cd build/trim_plot && { ngspice -b $(CURDIR)/benches/trim/plots.spice > plots.log 2>&1 || true; }
	@! grep -H -E 'No such file|no data read|no such vector|not defined' build/trim_plot/plots.log
	sed 's/Helvetica/DejaVu Sans/g' build/trim_plot/trim_codes.svg > build/trim_plot/trim_codes.fixed.svg
	rsvg-convert -b white -o doc/plots/trim_codes.png build/trim_plot/trim_codes.fixed.svg

# FIGURES AT TT
figures: layouts netlists benches
	signoff sim signoff/primitives.toml $(BENCHES) --corner tt
	signoff sim signoff/system.toml eop_standin jk_standin --corner tt --at trise=4n,20n

tests: benches extracted
	tclsh tests/run.tcl

test: layouts netlists benches extracted tests
	signoff run signoff/primitives.toml
	signoff run signoff/guard.toml

signoff: test

# PVT RUN
# Every bench at the 45 corners of the PVT limits, outside CI. It takes
# many CPU hours on the whole-guard decks.
pvt: layouts netlists benches extracted
	signoff run signoff/guard_pvt.toml

clean:
	rm -rf build
