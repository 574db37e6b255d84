# fog-gauge: detector netlists, layouts and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := mixer_core
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all layout signoff test wire-study clean
.DELETE_ON_ERROR:

all: signoff

layout: $(GDS)

# Magic starts in a folder of its own, because it writes .mag files where
# it runs and reopens any that it finds there.
build/gds/%.gds: layout/%.tcl layout/build.tcl layout/rppd_extblock.py netlist/%.spice lib/netlist.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && FOG_SCRIPT=$(CURDIR)/layout/$*.tcl \
	    FOG_NETLIST=$(CURDIR)/netlist/$*.spice FOG_GDS=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 5 magic.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/rppd_extblock.py $@

signoff: layout
	signoff run signoff/detector.toml

test:
	tclsh tests/all.tcl

wire-study:
	tclsh benches/wire_resistance.tcl

clean:
	rm -rf build
