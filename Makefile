PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := $(basename $(notdir $(wildcard tcl/cells/*.tcl)))
DRAW_SOURCES := $(wildcard tcl/*.tcl tcl/lib/*.tcl tcl/cells/*.tcl) sizing/sizes.tcl
NETLIST_SOURCES := sizing/netlist.tcl sizing/write_netlist.tcl sizing/sizes.tcl
NETLISTED := input_pair load_mirror tail_source cascode_mirror edge_left edge_right column_buffer \
    tgate cap_unit cap_array tap_n tap_p bus_segment
SIZING_SOURCES := $(wildcard sizing/*.tcl) benches/buffer_op.sp benches/switch_ron.sp signoff/slice.limits.toml

GDS := $(LEAVES:%=build/gds/%.gds)
SCHEMATICS := $(NETLISTED:%=build/schematic/%.spice)

.PHONY: all mag test tapcheck structure lock signoff clean

all: $(GDS) $(SCHEMATICS) doc/sizing.md doc/pedestal.md

# LAYOUT
# mag/ holds the drawn cells under version control; `make mag` redraws them
# from tcl/, and `make test` fails when the two have drifted apart.
mag: | build
	cd mag && COITILE_CELLS="$(LEAVES)" COITILE_OUT=$(CURDIR)/mag $(MAGIC) $(CURDIR)/tcl/draw.tcl > $(CURDIR)/build/draw.log 2>&1 || (cat $(CURDIR)/build/draw.log; exit 1)

build/gds/%.gds: mag/%.mag | build/gds
	COITILE_MAG=$(CURDIR)/mag COITILE_CELL=$* COITILE_GDS=$(CURDIR)/$@ $(MAGIC) tcl/gds.tcl > build/gds/$*.log 2>&1
	test -s $@

build/mag/.drawn: $(DRAW_SOURCES) | build
	rm -rf build/mag
	COITILE_CELLS="$(LEAVES)" COITILE_OUT=$(CURDIR)/build/mag $(MAGIC) tcl/draw.tcl > build/draw.log 2>&1 || (cat build/draw.log; exit 1)
	touch $@

# SCHEMATICS
build/schematic/%.spice: $(NETLIST_SOURCES) | build/schematic
	tclsh sizing/write_netlist.tcl $* sizing/sizes.tcl $@

# HAND ANALYSIS
# doc/sizing.md is committed; it is rebuilt whenever the sizing table, the
# analysis or the decks change.
doc/sizing.md: $(SIZING_SOURCES) $(SCHEMATICS) benches/segment_load.sp mag/bus_segment.mag
	rm -rf build/sizing
	signoff extract signoff/slice.toml bus_segment > build/extract_bus_segment.log 2>&1 || { cat build/extract_bus_segment.log; exit 1; }
	tclsh sizing/report.tcl $@ build/sizing

# The pedestal script exits non-zero when a pedestal passes 5 mV or the hand
# estimate misses by a factor of 2.
doc/pedestal.md: sizing/pedestal.tcl sizing/spice.tcl benches/pedestal_tgate.sp sizing/sizes.tcl $(SCHEMATICS)
	rm -rf build/pedestal
	tclsh sizing/pedestal.tcl $@ build/pedestal

build build/gds build/schematic:
	mkdir -p $@

# CHECKS
test: all build/mag/.drawn tapcheck structure
	tclsh tests/all.tcl
	for cell in $(LEAVES); do \
	    for file in mag/$$cell.mag $$(cd mag && ls $${cell}_*.mag 2>/dev/null | sed 's|^|mag/|'); do \
	        diff -q -I '^timestamp' $$file build/$$file > /dev/null || { echo "$$file differs from a fresh drawing: run make mag"; exit 1; }; \
	    done; \
	done

# STRUCTURE
# Guard rings, pair dummies, pair symmetry and capacitor units, on the GDS of
# mag/. A sign-off fault that patches tcl/ redraws mag/ with `make mag` first.
PYTHON_EXE ?= python3
STRUCTURE_CELLS := $(filter input_pair load_mirror cap_array,$(LEAVES))
structure: $(STRUCTURE_CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) tools/structure.py build/gds $(STRUCTURE_CELLS)

# Cells without devices, which signoff's LVS does not take
DEVICELESS := tap_n tap_p edge_right
tapcheck: $(DEVICELESS:%=build/schematic/%.spice)
	for cell in $(DEVICELESS); do \
	    signoff extract signoff/slice.toml $$cell > build/tapcheck_$$cell.log 2>&1 || { cat build/tapcheck_$$cell.log; exit 1; }; \
	    tclsh tools/tapcheck.tcl build/extracted/$$cell.spice build/schematic/$$cell.spice || exit 1; \
	done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	signoff run signoff/slice.toml

clean:
	rm -rf build
