ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGICRC := $(KIT)/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KIT)/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
SCHEMATICS := $(basename $(notdir $(wildcard xschem/*.sch)))
TESTBENCHES := $(basename $(notdir $(wildcard xschem/tb/*.sch)))
LIBRARY := $(wildcard lib/beltank/*.tcl)
SPIRALS := $(shell awk '!/^#/ && NF { print $$1 }' layout/spirals.txt)
RESISTORS := $(shell awk '!/^#/ && NF { print $$1 }' layout/resistors.txt)
BUFFER_RESISTORS := $(shell awk '!/^#/ && NF { print $$1 }' layout/resistors_buffer.txt)
PADS := $(shell awk '!/^#/ && NF { print $$1 }' layout/pads.txt)
# cells that place a spiral get our own extracted netlist
EXTRACTED := $(basename $(notdir $(shell grep -l 'beltank::spiral \|beltank::tank \|beltank::tank_plan ' layout/*.tcl)))
# the vco's drawn subcells without a spiral, extracted the same way for the vco studies
SUBCELLS := vco_pair vco_bias vco_buffer analog_pad

GDS := $(CELLS:%=build/gds/%.gds)
# KLayout's Python module for our own rule checks
PYTHON ?= $(or $(PYTHON_EXE),python3)
NETLISTS := $(SCHEMATICS:%=build/schematic/%.spice)
SPIRAL_GDS := $(SPIRALS:%=build/spiral/%.gds)
RESISTOR_GDS := $(RESISTORS:%=build/pcell/%.gds) $(BUFFER_RESISTORS:%=build/pcell/%.gds)
PAD_GDS := $(PADS:%=build/pad/%.gds)

.PHONY: all layout schematic extract models test unit check guard-ring extracted-test bench signoff study vco-study vco-crossings tank-ac vco-extracted-tank vco-extracted-cells vco-extracted-crossings tank-share loss-budget noise-trnoise noise-mend views buffer-input clean
.DELETE_ON_ERROR:

all: layout schematic

layout: $(GDS)

schematic: $(NETLISTS) $(TESTBENCHES:%=build/schematic/tb/%.spice)

extract: $(EXTRACTED:%=build/extracted/%.spice) $(SUBCELLS:%=build/extracted/%.spice)

models: models/spiral.lib

models/spiral.lib: models/spiral_lib.tcl layout/spirals.txt $(LIBRARY)
	tclsh models/spiral_lib.tcl layout/spirals.txt $@

# The kit's PCell library writes each PCell's code through one fixed file in the temporary
# folder, so KLayout runs in parallel need a temporary folder each.
PCELL = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) klayout -b -r layout/pcell.py

# the kit's PCell, flattened into a cell named after the spiral
build/spiral/%.gds: layout/spirals.txt layout/pcell.py
	@mkdir -p build/spiral build/log
	$(PCELL) -rd kind=inductor3 -rd name=$* -rd table=layout/spirals.txt -rd out=$@ > build/log/$*.pcell.log 2>&1 \
		|| { tail -5 build/log/$*.pcell.log; exit 1; }

# the kit's rppd PCell, flattened into a cell named after the resistor
build/pcell/%.gds: layout/resistors.txt layout/pcell.py
	@mkdir -p build/pcell build/log
	$(PCELL) -rd kind=rppd -rd name=$* -rd table=layout/resistors.txt -rd out=$@ > build/log/$*.pcell.log 2>&1 \
		|| { tail -5 build/log/$*.pcell.log; exit 1; }

# vco_buffer's own rppd, wider than the primitives take
$(BUFFER_RESISTORS:%=build/pcell/%.gds): build/pcell/%.gds: layout/resistors_buffer.txt layout/pcell.py
	@mkdir -p build/pcell build/log
	$(PCELL) -rd kind=rppd -rd name=$* -rd table=layout/resistors_buffer.txt -rd out=$@ > build/log/$*.pcell.log 2>&1 \
		|| { tail -5 build/log/$*.pcell.log; exit 1; }

# the kit's bondpad PCell, square and on TopMetal2 only
build/pad/%.gds: layout/pads.txt layout/pcell.py
	@mkdir -p build/pad build/log
	$(PCELL) -rd kind=bondpad -rd name=$* -rd table=layout/pads.txt -rd out=$@ > build/log/$*.pcell.log 2>&1 \
		|| { tail -5 build/log/$*.pcell.log; exit 1; }

build/gds/%.gds: layout/%.tcl $(LIBRARY) $(SPIRAL_GDS) $(RESISTOR_GDS) $(PAD_GDS)
	@mkdir -p build/gds build/log
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.layout.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/log/$*.layout.log; exit 1; }

# vco_pair, vco_bias, vco_buffer and prim_tank take their sizes from the vco's schematic generator, and the vco
# places the drawn subcells
build/gds/vco_pair.gds build/gds/vco_bias.gds build/gds/vco_buffer.gds build/gds/vco.gds build/gds/prim_tank.gds: xschem/vco_sizes.tcl
build/gds/vco.gds: build/gds/vco_pair.gds build/gds/vco_bias.gds build/gds/vco_buffer.gds build/gds/analog_pad.gds
build/gds/vco_buffer.gds: layout/resistors_buffer.txt
build/gds/tg_mux.gds: xschem/tg_mux_sizes.tcl

# xschem exits 1 without a netlist where HOME has no .xschem folder
# a cell's netlist holds its subcells, so any schematic or symbol can change it
build/schematic/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
		-o $(CURDIR)/build/schematic -N $*.spice $< > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

# a testbench is netlisted as a deck; the bench script replaces its copy of the cells
build/schematic/tb/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/schematic/tb $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
		-o $(CURDIR)/build/schematic/tb -N $*.spice $< > /dev/null
	@grep -q '^Xdut ' $@ || { echo "$@: no Xdut"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

$(SUBCELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds extract/spiral_cell.tcl $(LIBRARY)
	@mkdir -p build/extracted build/log
	rm -f $@
	printf 'set cell %s\nset require_spiral 0\nsource extract/spiral_cell.tcl\n' $* | magic -dnull -noconsole -rcfile $(MAGICRC) > build/log/$*.extract.log 2>&1
	@test -s $@ || { tail -5 build/log/$*.extract.log; exit 1; }
	@grep '^extract $*:' build/log/$*.extract.log

build/extracted/%.spice: build/gds/%.gds extract/spiral_cell.tcl layout/spirals.txt $(LIBRARY)
	@mkdir -p build/extracted build/log
	rm -f $@
	printf 'set cell %s\nsource extract/spiral_cell.tcl\n' $* | magic -dnull -noconsole -rcfile $(MAGICRC) > build/log/$*.extract.log 2>&1
	@test -s $@ || { tail -5 build/log/$*.extract.log; exit 1; }
	@grep '^extract $*:' build/log/$*.extract.log

# the bench's corners run two at a time, each ngspice run on one thread
test:
	$(MAKE) unit
	$(MAKE) check
	$(MAKE) extracted-test
	$(MAKE) -j2 bench
	$(MAKE) signoff

# the vco bench's varactor count and tail on our extraction of the whole vco, and its refusal
# of a copy with one varactor deleted
extracted-test: build/extracted/vco.spice
	tclsh tests/extracted_vco.tcl build/extracted/vco.spice

# every MOS device in its own innermost ring of its kind, on every built layout
guard-ring: $(GDS)
	@mkdir -p build/check
	@$(PYTHON) checks/guard_ring.py $(foreach cell,$(CELLS),build/gds/$(cell).gds $(cell)) > build/check/guard_ring.txt; \
		status=$$?; cat build/check/guard_ring.txt; exit $$status

# the guard rings, our own latch-up distance and wide-line spacing, and the kit's antenna
# rules, on every built layout
check: $(GDS) guard-ring
	@mkdir -p build/check
	@$(PYTHON) checks/latchup.py $(foreach cell,$(CELLS),build/gds/$(cell).gds $(cell)) > build/check/latchup.txt; \
		status=$$?; cat build/check/latchup.txt; exit $$status
	@$(PYTHON) checks/wide_metal.py $(foreach cell,$(CELLS),build/gds/$(cell).gds $(cell)) > build/check/wide_metal.txt; \
		status=$$?; cat build/check/wide_metal.txt; exit $$status
	@$(PYTHON) checks/antenna.py $(foreach cell,$(CELLS),build/gds/$(cell).gds $(cell)) > build/check/antenna.txt; \
		status=$$?; cat build/check/antenna.txt; exit $$status

BENCH_CORNERS := typical slow_hot fast_cold
BENCH := $(wildcard bench/*.tcl) signoff/vco.limits.toml models/spiral.lib

bench: $(BENCH_CORNERS:%=build/bench/vco_core/%.txt)

build/bench/vco_core/%.txt: build/schematic/vco_core.spice $(BENCH)
	@mkdir -p build/bench/vco_core
	tclsh bench/vco_core.tcl $* build/bench/vco_core/$* > $@.part
	@mv $@.part $@
	@grep -E '^$*\.(band|gain|worst)' $@

unit: $(SPIRAL_GDS) $(RESISTOR_GDS) $(PAD_GDS) build/gds/prim_rf_pad.gds build/gds/prim_rf_pad_2.gds build/gds/prim_rf_pad_3.gds
	@mkdir -p build/log
	tclsh tests/run.tcl > build/log/unit.log 2>&1; status=$$?; tail -1 build/log/unit.log; \
		grep -E 'FAILED|^==== |^listed miss' build/log/unit.log; exit $$status
	magic -dnull -noconsole -rcfile $(MAGICRC) tests/magic.tcl > build/log/magic_tests.log 2>&1 < /dev/null
	@tail -1 build/log/magic_tests.log; grep -E 'FAILED|^==== ' build/log/magic_tests.log; \
		tail -1 build/log/magic_tests.log | grep -q '^[1-9][0-9]* passed, 0 failed$$'

signoff: all extract
	signoff run signoff/vco.toml

# ngspice finds the kit's models and OSDI devices through .spiceinit in its folder
study:
	@mkdir -p build/study
	cp $(KIT)/ngspice/.spiceinit build/study/
	cd build/study && ngspice -b $(CURDIR)/study/core_sizing.sp > core_sizing.log 2>&1
	@grep -E '^(v\(gn\)|gm_ms|gds_ms|tail_vsd_[0-9p]+_ma) += ' build/study/core_sizing.log | tee build/study/figures.txt
	@test $$(wc -l < build/study/figures.txt) -eq 6 || { echo 'study: a figure is missing'; exit 1; }
	cd build/study && ngspice -b $(CURDIR)/study/spiral_ac.sp > spiral_ac.log 2>&1
	@grep -E '^(l_nh|q)_spiral_[0-9a-z]+_q[0-9]+ = [0-9.e+-]+$$' build/study/spiral_ac.log | tee build/study/spiral.txt
	@test $$(wc -l < build/study/spiral.txt) -eq 12 || { echo 'study: a spiral figure is missing'; exit 1; }
	cd build/study && ngspice -b $(CURDIR)/study/varactor_rs.sp > varactor_rs.log 2>&1
	@grep -E '^(vth|mu|rch_finger)_[np] = ' build/study/varactor_rs.log | tee build/study/varactor.txt
	@test $$(wc -l < build/study/varactor.txt) -eq 6 || { echo 'study: a varactor figure is missing'; exit 1; }
	cd build/study && ngspice -b $(CURDIR)/study/varactor_kind.sp > varactor_kind.log 2>&1
	@grep -E '^(c[np]_m[axin]+_pf|step[np]_[a-z]+_v) = ' build/study/varactor_kind.log | tee build/study/varactor_kind.txt
	@test $$(wc -l < build/study/varactor_kind.txt) -eq 10 || { echo 'study: a varactor kind figure is missing'; exit 1; }
	cd build/study && ngspice -b $(CURDIR)/study/varactor_forms.sp > varactor_forms.log 2>&1
	@grep -E '^c_(ng|m)_ff_tune[0-9.]+ = ' build/study/varactor_forms.log | tee build/study/varactor_forms.txt
	@test $$(wc -l < build/study/varactor_forms.txt) -eq 4 || { echo 'study: a varactor form figure is missing'; exit 1; }

# the tank cell's resonance and Q, schematic against our extraction
tank-ac: schematic extract
	@mkdir -p build/study
	tclsh bench/tank_ac.tcl build/study/tank_ac | tee build/study/tank_ac.txt

# the vco schematic with the extracted tank in place of its own, through the vco bench
vco-extracted-tank: schematic extract
	@mkdir -p build/study
	tclsh study/vco_runs.tcl -tank extracted build/study/vco_xtank | tee build/study/vco_xtank.txt

# the core's loop gain, crossings and bias noise; slow, so outside make test
vco-study: build/schematic/vco_core.spice
	@mkdir -p build/study
	tclsh bench/loop_gain.tcl slow_hot build/bench/loop_gain 0.0 | tee build/study/loop_gain.txt
	for corner in ss_cold ff_hot tt_wcs_q7 tt_bcs_q13; do \
		tclsh bench/vco_core.tcl -corners study/crossings.toml $$corner build/bench/crossings/$$corner 0.0 0.6 1.2 || exit 1; \
	done | tee build/study/crossings.txt
	tclsh bench/segment_gains.tcl typical build/bench/segment_gains 0.3 0.0 0.6 | tee build/study/segment_gains.txt

# the load of vco_buffer on each tank node, on its schematic and on signoff's extraction
buffer-input: schematic
	@test -s build/signoff/vco/netlists/vco_buffer.spice || { echo "buffer-input: no extracted vco_buffer (make signoff)"; exit 1; }
	@mkdir -p build/study
	tclsh study/buffer_input.tcl build/schematic/vco_buffer.spice build/study/buffer_input/schematic | tee build/study/buffer_input_schematic.txt
	tclsh study/buffer_input.tcl build/signoff/vco/netlists/vco_buffer.spice build/study/buffer_input/extracted | tee build/study/buffer_input_extracted.txt

# the vco with the tank and every drawn subcell swapped for our extractions
vco-extracted-cells: schematic extract
	@mkdir -p build/study
	tclsh study/vco_runs.tcl -tank extracted -subcells extracted build/study/vco_xcells | tee build/study/vco_xcells.txt

# the vco's crossings on our extraction of the whole vco
vco-extracted-crossings: schematic extract
	@mkdir -p build/study
	for corner in ss_cold ff_hot tt_wcs_q7 tt_bcs_q13 ss_bcs_typ ss_bcs_low ss_bcs_cold ss_bcs_hot ss_bcs_cold_high ff_wcs_hot ff_wcs_hot_high; do \
		tclsh study/vco_runs.tcl -corners study/crossings.toml -vco extracted build/study/vco_xvco_crossings $$corner || exit 1; \
	done | tee build/study/vco_xvco_crossings.txt

# pictures with the names of the subcells: the vco, its tank, its pad and the mux for the notes
# (doc/views, committed), every other sample cell in build/views
VIEWS_DOC := vco prim_tank analog_pad tg_mux
VIEWS := $(filter-out $(VIEWS_DOC),$(filter prim_%,$(CELLS)))

views: $(VIEWS_DOC:%=build/gds/%.gds) $(VIEWS:%=build/gds/%.gds) layout/views.py
	$(PYTHON) layout/views.py doc/views $(foreach cell,$(VIEWS_DOC),build/gds/$(cell).gds $(cell))
	$(PYTHON) layout/views.py build/views $(foreach cell,$(VIEWS),build/gds/$(cell).gds $(cell))

# phase noise at typical from a trnoise transient beside the noise bench's figures, about 14 min
noise-trnoise: schematic extract
	@mkdir -p build/study
	tclsh study/noise_trnoise.tcl build/study/noise_trnoise 3 | tee build/study/noise_trnoise.txt

# the noise bench with the gate-bias resistors twice as long, the loss budget's mend
noise-mend: schematic extract
	@mkdir -p build/study
	for corner in typical slow_hot fast_cold; do \
		tclsh study/noise_mend.tcl build/study/noise_mend $$corner 2 || exit 1; \
	done | tee build/study/noise_mend.txt

# the tank's loss budget at f0 on the extracted vco, at the band-centre tunes that the noise
# bench finds
loss-budget: schematic extract
	@mkdir -p build/study
	for run in "typical 0.4041" "slow_hot 0.4159" "fast_cold 0.4522"; do \
		set -- $$run; tclsh study/loss_budget.tcl build/study/loss_budget/$$1 $$1 $$2 || exit 1; \
	done | tee build/study/loss_budget.txt

# the capacitance that the layout adds on the tank nodes
tank-share: extract
	@mkdir -p build/study
	tclsh study/tank_share.tcl build/extracted/vco.spice | tee build/study/tank_share.txt

# signoff's vco bench on the schematic at the crossings, outside CI
vco-crossings: schematic
	@mkdir -p build/study
	tclsh study/vco_runs.tcl -corners study/crossings.toml build/bench/vco_crossings | tee build/study/vco_crossings.txt

clean:
	rm -rf build
