ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGICRC := $(KIT)/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KIT)/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
SCHEMATICS := $(basename $(notdir $(wildcard xschem/*.sch)))
LIBRARY := $(wildcard lib/beltank/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/schematic/%.spice)

.PHONY: all layout schematic test unit signoff study clean
.DELETE_ON_ERROR:

all: layout schematic

layout: $(GDS)

schematic: $(NETLISTS)

build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/log
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.layout.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/log/$*.layout.log; exit 1; }

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/schematic/%.spice: xschem/%.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/schematic -N $*.spice $< > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

test: unit signoff

unit:
	@mkdir -p build/log
	tclsh tests/run.tcl > build/log/unit.log 2>&1; status=$$?; tail -1 build/log/unit.log; \
		grep -E 'FAILED|^==== ' build/log/unit.log; exit $$status
	magic -dnull -noconsole -rcfile $(MAGICRC) tests/magic.tcl > build/log/magic_tests.log 2>&1 < /dev/null
	@tail -1 build/log/magic_tests.log; grep -E 'FAILED|^==== ' build/log/magic_tests.log; \
		tail -1 build/log/magic_tests.log | grep -q '^[1-9][0-9]* passed, 0 failed$$'

signoff: all
	signoff run signoff/vco.toml

# ngspice finds the kit's models and OSDI devices through .spiceinit in its folder
study:
	@mkdir -p build/study
	cp $(KIT)/ngspice/.spiceinit build/study/
	cd build/study && ngspice -b $(CURDIR)/study/core_sizing.sp > core_sizing.log 2>&1
	@grep -E '^(v\(gn\)|gm_ms|gds_ms|tail_vsd_[0-9p]+_ma) += ' build/study/core_sizing.log | tee build/study/figures.txt
	@test $$(wc -l < build/study/figures.txt) -eq 6 || { echo 'study: a figure is missing'; exit 1; }

clean:
	rm -rf build
