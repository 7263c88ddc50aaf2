# Netlists and layouts of the cells, the project's own tests, and sign-off.

CELLS := cc_pair triode_array
SIZES := sizing/sizes.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY := $(wildcard layout/lib/*.tcl)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all tools netlists layouts test signoff clean
.DELETE_ON_ERROR:

all: tools netlists layouts

tools:
	@for tool in tclsh magic; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f $(MAGICRC) || { echo "missing process kit: $(MAGICRC)"; exit 1; }

netlists: tools $(NETLISTS)

layouts: tools $(LAYOUTS)

build/netlist/%.spice: layout/cells/%.tcl layout/netlist.tcl $(LIBRARY) $(SIZES)
	@mkdir -p $(@D)
	tclsh layout/netlist.tcl $* $(SIZES) $@

# The rule also checks for the GDS, since a Magic command can fail without failing the script.
build/gds/%.gds: layout/cells/%.tcl layout/build.tcl $(LIBRARY) $(SIZES)
	@mkdir -p $(@D) build/log
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* $(SIZES) build \
		</dev/null >build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/log/$*.magic.log; echo "layout: $* wrote no GDS"; exit 1; }

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/accoupler.toml

clean:
	rm -rf build
