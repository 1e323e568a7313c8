PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := $(basename $(notdir $(wildcard tcl/cells/*.tcl)))
DRAW_SOURCES := $(wildcard tcl/*.tcl tcl/lib/*.tcl tcl/cells/*.tcl) sizing/sizes.tcl
NETLIST_SOURCES := sizing/netlist.tcl sizing/write_netlist.tcl sizing/sizes.tcl
NETLISTED := input_pair load_mirror tail_source cascode_mirror edge_left edge_right column_buffer \
    tgate cap_unit cap_array tap_n tap_p bus_segment bitcell_8t bitcell_tile2x2 \
    lb_array wl_driver write_driver rbl_precharge read_buffer lb_control
SIZING_SOURCES := $(filter-out sizing/area%,$(wildcard sizing/*.tcl)) benches/buffer_op.sp benches/switch_ron.sp signoff/slice.limits.toml

GDS := $(LEAVES:%=build/gds/%.gds)
SCHEMATICS := $(NETLISTED:%=build/schematic/%.spice)

.PHONY: all mag netlists benches pattern-full docs confirm test tapcheck structure symcheck footprint lock signoff clean

TILES := column_slice column_strip16 line_buffer
LEF := $(TILES:%=build/lef/%.lef)
TILE_SCHEMATICS := $(TILES:%=build/xschem/%.spice)

REPORTS := sizing pedestal area

GENERATED_BENCHES := column_bus.inc strip_read.sp pattern.sp pattern_full.sp

all: $(GDS) $(SCHEMATICS) $(TILE_SCHEMATICS) $(LEF) $(REPORTS:%=build/doc/%.md) $(GENERATED_BENCHES:%=build/benches/%)

# LAYOUT
# mag/ holds the drawn cells under version control; `make mag` redraws them
# from tcl/, and `make test` fails when the two have drifted apart.
mag: | build
	cd mag && COITILE_CELLS="$(LEAVES)" COITILE_OUT=$(CURDIR)/mag $(MAGIC) $(CURDIR)/tcl/draw.tcl > $(CURDIR)/build/draw.log 2>&1 || (cat $(CURDIR)/build/draw.log; exit 1)

build/gds/%.gds: mag/%.mag | build/gds
	COITILE_MAG=$(CURDIR)/mag COITILE_CELL=$* COITILE_GDS=$(CURDIR)/$@ $(MAGIC) tcl/gds.tcl > build/gds/$*.log 2>&1
	test -s $@

build/lef/%.lef: mag/%.mag | build/lef
	COITILE_MAG=$(CURDIR)/mag COITILE_CELL=$* COITILE_LEF=$(CURDIR)/$@ $(MAGIC) tcl/lef.tcl > build/lef/$*.log 2>&1
	test -s $@

build/mag/.drawn: $(DRAW_SOURCES) | build
	rm -rf build/mag
	COITILE_CELLS="$(LEAVES)" COITILE_OUT=$(CURDIR)/build/mag $(MAGIC) tcl/draw.tcl > build/draw.log 2>&1 || (cat build/draw.log; exit 1)
	touch $@

# XSCHEM
# xschem runs with a HOME of its own, because a run where HOME has no .xschem
# folder can exit 1 without a netlist. The kit's xschemrc appends
# XSCHEM_USER_LIBRARY_PATH to the symbol path, which is how xschem/ is found.
XSCHEM_SOURCES := $(wildcard xschem/*.sch xschem/*.sym)
XSCHEM_LEAVES := tgate tail_source input_pair load_mirror cap_array edge_left edge_right \
    bitcell_8t wl_driver write_driver rbl_precharge read_buffer lb_control
XSCHEM := HOME=$(CURDIR)/build/xschem_home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
    xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1'

# xschem exits 10 on a missing symbol and still writes a partial netlist, so
# the netlist is checked before it takes its final name.
build/xschem/%.spice: $(XSCHEM_SOURCES) | build/xschem build/xschem_home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.new xschem/$*.sch > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; grep -s 'IS MISSING' build/xschem/$*.new; exit 1; }
	grep -q '^\.subckt $* ' build/xschem/$*.new
	! grep -q 'IS MISSING' build/xschem/$*.new
	mv build/xschem/$*.new $@

# Leaf symbols list their pins in the order of the leaf netlist's .subckt line
symcheck: $(XSCHEM_LEAVES:%=build/schematic/%.spice)
	for cell in $(XSCHEM_LEAVES); do \
	    sym=$$(sed -n 's/^B 5 .*name=\([^ }]*\).*/\1/p' xschem/$$cell.sym | tr '\n' ' '); \
	    net=$$(awk '/^\.subckt/ { $$1 = ""; $$2 = ""; print; exit }' build/schematic/$$cell.spice); \
	    [ "$$(echo $$sym)" = "$$(echo $$net)" ] || { echo "xschem/$$cell.sym pins ($$sym) differ from build/schematic/$$cell.spice ($$net)"; exit 1; }; \
	done

# SCHEMATICS
netlists: $(SCHEMATICS) $(TILE_SCHEMATICS)

build/schematic/%.spice: $(NETLIST_SOURCES) | build/schematic
	tclsh sizing/write_netlist.tcl $* sizing/sizes.tcl $@

# BENCHES
# The 240-segment column bus of the slice benches, the strip read bench and
# the line buffer's pattern benches are generated. signoff reads the
# committed copies; `make benches` refreshes them and `make test` compares.
build/benches/column_bus.inc: benches/column_bus.tcl | build/benches
	tclsh benches/column_bus.tcl $@

build/benches/strip_read.sp: benches/strip_read.tcl | build/benches
	tclsh benches/strip_read.tcl $@

build/benches/pattern.sp: benches/pattern.tcl | build/benches
	tclsh benches/pattern.tcl $@

build/benches/pattern_full.sp: benches/pattern.tcl | build/benches
	tclsh benches/pattern.tcl --full $@

benches: $(GENERATED_BENCHES:%=build/benches/%)
	for bench in $(GENERATED_BENCHES); do cp build/benches/$$bench benches/$$bench; done

# The full pattern list runs outside CI, on the extracted line buffer; its
# deck is kept current by `make benches` like the others.
pattern-full:
	signoff sim signoff/linebuf.toml pattern_full -j 3

# HAND ANALYSIS
# The hand analysis reads the segment load from the extracted bus_segment.
build/extracted/bus_segment.spice: mag/bus_segment.mag build/schematic/bus_segment.spice | build
	signoff extract signoff/slice.toml bus_segment > build/extract_bus_segment.log 2>&1 || { cat build/extract_bus_segment.log; exit 1; }
	test -s $@

build/doc/sizing.md: $(SIZING_SOURCES) $(SCHEMATICS) benches/segment_load.sp build/extracted/bus_segment.spice | build/doc
	rm -rf build/sizing
	tclsh sizing/report.tcl $@ build/sizing

# The pedestal script exits non-zero when a pedestal passes 5 mV or the hand
# estimate misses by a factor of 2.
build/doc/pedestal.md: sizing/pedestal.tcl sizing/spice.tcl benches/pedestal_tgate.sp sizing/sizes.tcl $(SCHEMATICS) | build/doc
	rm -rf build/pedestal
	tclsh sizing/pedestal.tcl $@ build/pedestal

# The area study scales the drawn slice's signoff figures with runs of the
# schematic buffer and reads the bus time from the hand analysis' model file.
AREA_SOURCES := $(wildcard sizing/area*.tcl) sizing/area_signoff.csv sizing/spice.tcl sizing/bias.tcl \
    sizing/settling.tcl sizing/netlist.tcl sizing/sizes.tcl sizing/analysis.tcl tools/footprint.tcl \
    benches/buffer_op.sp benches/buffer_noise.sp signoff/slice.limits.toml signoff/slice.toml \
    $(foreach cell,tgate load_mirror input_pair tail_source cap_array column_slice,mag/$(cell).mag)
build/doc/area.md: $(AREA_SOURCES) $(SCHEMATICS) build/doc/sizing.md | build/doc
	rm -rf build/area
	tclsh sizing/area_report.tcl $@ build/area build/sizing/model.tcl

# The committed reports in doc/ are copies of the ones built here. `make docs`
# refreshes them, and `make test` fails when a committed one is stale.
docs: $(REPORTS:%=build/doc/%.md)
	for report in $(REPORTS); do cp build/doc/$$report.md doc/$$report.md; done

build build/benches build/gds build/schematic build/lef build/xschem build/xschem_home/.xschem build/doc:
	mkdir -p $@

# CHECKS
test: all build/mag/.drawn tapcheck structure symcheck
	for report in $(REPORTS); do \
	    cmp -s doc/$$report.md build/doc/$$report.md || { echo "doc/$$report.md differs from build/doc/$$report.md: run make docs"; exit 1; }; \
	done
	for bench in $(GENERATED_BENCHES); do \
	    cmp -s benches/$$bench build/benches/$$bench || { echo "benches/$$bench differs from its generator: run make benches"; exit 1; }; \
	done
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
STRUCTURE_CELLS := $(filter input_pair load_mirror cap_array column_slice column_strip16,$(LEAVES))
structure: $(STRUCTURE_CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) tools/structure.py build/gds $(STRUCTURE_CELLS)

# Cells without devices, which signoff's LVS does not take
DEVICELESS := tap_n tap_p edge_right
tapcheck: $(DEVICELESS:%=build/schematic/%.spice)
	for cell in $(DEVICELESS); do \
	    signoff extract signoff/slice.toml $$cell > build/tapcheck_$$cell.log 2>&1 || { cat build/tapcheck_$$cell.log; exit 1; }; \
	    tclsh tools/tapcheck.tcl build/extracted/$$cell.spice build/schematic/$$cell.spice || exit 1; \
	done

# The tiler's box of the slice against signoff's width and area figures; it
# reads the report of the last sign-off run.
footprint:
	tclsh tools/footprint.tcl mag/column_slice.mag build/signoff/slice/report.json column_slice

# The confirming figures against the primary ones, on the reports of the last
# sign-off runs and the hand analysis of build/sizing. Both are checked
# when the first disagrees.
confirm:
	status=0; \
	tclsh tools/confirm.tcl build/signoff/slice build/sizing/model.tcl signoff/slice.limits.toml || status=1; \
	tclsh tools/confirm.tcl --linebuf build/signoff/linebuf signoff/linebuf.limits.toml || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	signoff run signoff/slice.toml
	signoff run signoff/slice_noise.toml
	signoff run signoff/linebuf.toml

clean:
	rm -rf build
