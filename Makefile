# Hand sizing, netlists and layouts of the cells, characterisation of the capacitor array, the project's
# own tests, and sign-off.

CELLS := cc_pair triode_array capacitor_array reference_mirror ota
MATCHED := cc_pair triode_array capacitor_array reference_mirror ota
# Cells whose schematic netlist xschem writes from a drawn schematic; the others take theirs from their
# descriptions. Every cell's description also writes its own netlist under build/description.
DRAWN := reference_mirror ota gm_cell
DESCRIBED := $(filter-out $(DRAWN),$(CELLS))
SIZES := sizing/sizes.tcl
PLAN := sizing/plan.tcl
LIMITS := signoff/accoupler.limits.toml
CONFIG := signoff/accoupler.toml
# Hand sizing runs at every corner of the configuration: the specification's and the crossings that
# the project keeps as corners of its own.
CORNERS := $(shell tclsh sizing/characterise.tcl --names $(CONFIG))
TABLES := $(CORNERS:%=build/sizing/%/done)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY := $(wildcard layout/lib/*.tcl)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
DESCRIPTIONS := $(CELLS:%=build/description/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

# The corner runs of hand sizing are independent, one folder each, so two go at once.
MAKEFLAGS += --jobs=2

CAPACITANCE := build/capacitance/capacitor_array

.PHONY: all tools sizing sizes netlists schematics layouts characterise structure test signoff clean
.DELETE_ON_ERROR:

all: tools sizing netlists schematics layouts characterise

tools:
	@for tool in tclsh magic ngspice xschem patch signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f $(MAGICRC) || { echo "missing process kit: $(MAGICRC)"; exit 1; }
	@test -n "$(CORNERS)" || { echo "no corners in $(CONFIG)"; exit 1; }

# HAND SIZING
# The sizes source is committed; make checks it against what hand sizing writes now, and make sizes
# takes the new one. Netlists and layouts read the committed source and do not wait for the check, so
# that make netlists layouts builds a patched copy of it.
build/sizing/%/done: sizing/characterise.tcl sizing/deck.tcl sizing/limits.tcl sizing/tables.tcl $(PLAN) $(CONFIG) $(LIMITS) | tools
	tclsh sizing/characterise.tcl $* $(CONFIG) $(PLAN) build/sizing/$*

build/sizing/sizes.tcl: $(TABLES) sizing/size.tcl sizing/hand.tcl sizing/tables.tcl
	tclsh sizing/size.tcl $(CONFIG) $(PLAN) build/sizing $@ build/sizing/report.txt

sizing: build/sizing/sizes.tcl
	@cmp -s $< $(SIZES) || { diff $(SIZES) $<; echo "sizing: $(SIZES) differs from what hand sizing writes; make sizes takes the new one"; exit 1; }
	@echo "sizing: $(SIZES) equals what hand sizing writes; report in build/sizing/report.txt"

sizes: build/sizing/sizes.tcl
	cp $< $(SIZES)

netlists: tools $(NETLISTS) $(DESCRIPTIONS) $(DRAWN:%=build/netlist/%.spice)

layouts: tools $(LAYOUTS)

build/description/%.spice: layout/cells/%.tcl layout/netlist.tcl $(LIBRARY) $(SIZES)
	@mkdir -p $(@D)
	tclsh layout/netlist.tcl $* $(SIZES) $@

$(DESCRIBED:%=build/netlist/%.spice): build/netlist/%.spice: build/description/%.spice
	@mkdir -p $(@D)
	cp $< $@

# SCHEMATICS
# xschem netlists each drawn schematic in batch; its device sizes come from the sizes source.
# xschem gets a HOME of its own with a .xschem folder, since without one it can exit 1 and write nothing,
# and keeps its undo in memory, since runs that start in the same second can fail on the undo files on disk.
# -r leaves out tclreadline, which would swallow the error messages of the log. xschem can exit 0 after
# an error and writes a question mark for an attribute whose Tcl failed, so the rule checks the netlist.
XSCHEM := HOME=$(CURDIR)/build/xschem xschem -n -s -q -x -r --rcfile xschem/xschemrc
XSCHEM_SETUP := xschem/xschemrc layout/lib/sizes.tcl

$(DRAWN:%=build/netlist/%.spice): build/netlist/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_SETUP) $(SIZES)
	@mkdir -p $(@D) build/log build/xschem/.xschem
	rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set sizes_path $(abspath $(SIZES))' \
		-o $(CURDIR)/$(@D) -N $(@F) $< </dev/null >build/log/$*.xschem.log 2>&1 || { tail -20 build/log/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ && ! grep -q '?' $@ || { tail -20 build/log/$*.xschem.log; echo "schematic: xschem wrote no whole subcircuit $* to $@"; exit 1; }

# BENCHES
# The cell's symbol is a SPICE primitive, so a bench netlist holds the cell's instance line but not its
# subcircuit, which the runner supplies. make netlists writes the benches too. A bench that draws kit
# devices reads their sizes from the sizes source.
BENCHES := reference_mirror_bench ota_bench held_bench startup_bench

netlists: $(BENCHES:%=build/bench/%.spice)

$(BENCHES:%=build/bench/%.spice): build/bench/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEM_SETUP) $(SIZES)
	@mkdir -p $(@D) build/log build/xschem/.xschem
	rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; set sizes_path $(abspath $(SIZES))' \
		-o $(CURDIR)/$(@D) -N $(@F) $< </dev/null >build/log/$*.xschem.log 2>&1 || { tail -20 build/log/$*.xschem.log; exit 1; }
	@tail -n 1 $@ | grep -qx '\.end' && ! grep -qi '^\.subckt' $@ || { tail -20 build/log/$*.xschem.log; echo "bench: $@ does not end with .end or holds a subcircuit"; exit 1; }

# SCHEMATIC IMAGES
# Each drawn schematic and bench as an SVG under build/schematic, which the notes show. xschem draws it
# in batch with the light colour scheme and the sizes source of the netlists.
XSCHEM_DRAW := HOME=$(CURDIR)/build/xschem xschem -q -x -r --rcfile xschem/xschemrc
SCHEMATICS := $(DRAWN) $(BENCHES)

schematics: tools $(SCHEMATICS:%=build/schematic/%.svg)

$(SCHEMATICS:%=build/schematic/%.svg): build/schematic/%.svg: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEM_SETUP) $(SIZES)
	@mkdir -p $(@D) build/log build/xschem/.xschem
	rm -f $@
	$(XSCHEM_DRAW) --tcl 'set undo_type memory; set dark_colorscheme 0; set sizes_path $(abspath $(SIZES))' \
		--svg --plotfile $(CURDIR)/$@ $< </dev/null >build/log/$*.svg.log 2>&1 || { tail -20 build/log/$*.svg.log; exit 1; }
	@grep -q '<svg' $@ || { tail -20 build/log/$*.svg.log; echo "schematic: xschem drew no $@"; exit 1; }

# The rule also checks for the GDS, since a Magic command can fail without failing the script.
build/gds/%.gds: layout/cells/%.tcl layout/build.tcl $(LIBRARY) $(SIZES)
	@mkdir -p $(@D) build/log
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* $(SIZES) build \
		</dev/null >build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/log/$*.magic.log; echo "layout: $* wrote no GDS"; exit 1; }

# CHARACTERISATION
# The capacitor array is measured on the netlist that sign-off extracts, at tt.
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice $(CONFIG)
	signoff extract $(CONFIG) $* >build/log/$*.extract.log 2>&1 || { tail -20 build/log/$*.extract.log; exit 1; }
	@test -s $@ || { echo "characterise: signoff extract wrote no $@"; exit 1; }

$(CAPACITANCE)/capacitance.txt: build/extracted/capacitor_array.spice characterise/capacitance.tcl sizing/deck.tcl sizing/limits.tcl $(LIMITS)
	tclsh characterise/capacitance.tcl $< capacitor_array $(LIMITS) tt $(CAPACITANCE) >/dev/null

$(CAPACITANCE)/report.txt: $(CAPACITANCE)/capacitance.txt characterise/capacitors.tcl layout/cells/capacitor_array.tcl $(LIBRARY) $(SIZES)
	tclsh characterise/capacitors.tcl capacitor_array $(SIZES) $< $@ C1P/CFP C1N/CFN

characterise: $(CAPACITANCE)/report.txt

# STRUCTURE CHECK
# Each matched cell's GDS is read back, flattened and extracted, and the check reads those files alone.
build/structure/%_flat.ext: build/gds/%.gds layout/flatten.tcl
	@mkdir -p $(@D) build/log
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/flatten.tcl $* $< $(@D) \
		</dev/null >build/log/$*.flatten.log 2>&1 || { tail -20 build/log/$*.flatten.log; exit 1; }
	@test -s $@ || { tail -20 build/log/$*.flatten.log; echo "structure: $* wrote no $@"; exit 1; }

structure: tools $(MATCHED:%=build/structure/%_flat.ext)
	tclsh layout/structure.tcl $(SIZES) build/structure $(MATCHED)

# The tests read the sizing runs, the measured capacitor array, the extracted triode array and the
# netlists that xschem writes, so they build them first.
test: tools build/sizing/sizes.tcl $(CAPACITANCE)/capacitance.txt build/extracted/triode_array.spice \
		$(DRAWN:%=build/netlist/%.spice) $(BENCHES:%=build/bench/%.spice)
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
