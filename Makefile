# fog-gauge: detector netlists, layouts and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := mixer_core splitter bias filter buffer termination coupling detector
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist sizes layout signoff test tie-check packages wire-study mc noise-split budget settling settle-check clean
.DELETE_ON_ERROR:

all: signoff

layout: $(GDS)

# The sizing is rebuilt from the sweep under build/size, and sign-off
# compares it with the committed files. make sizes renews those.
TOOL := bin/fog-gauge lib/toml.tcl lib/ngspice.tcl lib/project.tcl lib/bias.tcl lib/filter.tcl lib/buffer.tcl lib/mc.tcl lib/dsp.tcl lib/noise.tcl lib/inputs.tcl lib/detector.tcl spec/detector.toml signoff/detector.limits.toml char/noise_split.csv char/noise_shares.csv signoff/detector.toml
netlist: build/size/netlist/mixer_core.spice

build/size/char/npn13g2_ft.csv: $(TOOL) lib/ft.tcl
	bin/fog-gauge ft $@

build/size/netlist/mixer_core.spice: build/size/char/npn13g2_ft.csv $(TOOL) lib/size.tcl lib/ft.tcl benches/mixer_core.sp
	bin/fog-gauge size $< build/size

sizes:
	bin/fog-gauge ft
	bin/fog-gauge size

# Magic starts in a folder of its own, because it writes .mag files where
# it runs and reopens any that it finds there.
build/gds/%.gds: layout/%.tcl layout/common.tcl layout/build.tcl layout/rppd_extblock.py netlist/%.spice lib/netlist.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && FOG_SCRIPT=$(CURDIR)/layout/$*.tcl \
	    FOG_NETLIST=$(CURDIR)/netlist/$*.spice FOG_GDS=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 5 magic.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/rppd_extblock.py $@

# The top cell reads the other cells' GDS, and layout/ports.py finds where
# to land on their port labels.
build/gds/detector.gds: $(filter-out build/gds/detector.gds,$(GDS)) layout/ports.py
build/gds/detector.gds: export PYTHON_EXE := $(PYTHON_EXE)

# Debian packages that make test and make use, installed where missing.
# The EDA tools and the kit come with the machine.
PACKAGES := tcl tcllib patch git
packages:
	@missing=""; \
	for package in $(PACKAGES); do \
	    dpkg -s $$package > /dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    command -v apt-get > /dev/null || { echo "make: no apt-get to install$$missing" >&2; exit 1; }; \
	    sudo=""; [ "$$(id -u)" -ne 0 ] && sudo=sudo; \
	    $$sudo apt-get update -q && \
	    $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi

signoff: packages netlist layout
	signoff run signoff/detector.toml

test: packages
	tclsh tests/all.tcl

# Kit rule LU.b on every part of each cell's N+Activ, which the kit's deck
# in sign-off does not measure (signoff/pending)
tie-check: layout
	@status=0; for cell in $(CELLS); do \
	    $(PYTHON_EXE) layout/rules/tie_reach.py build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# CPU time of every bench run of the last sign-off run
budget:
	bin/fog-gauge budget build/signoff/detector

wire-study:
	tclsh benches/wire_resistance.tcl

# More mismatch samples of the recover_mc bench than sign-off runs, with a
# fixed seed, on the schematic. The summary is committed and goes into
# doc/sizing.md.
MC_SAMPLES ?= 200
MC_SEED ?= 1
# A sample that fails to simulate stops signoff sim with an error, and the
# summary lists it as a miss, so make goes on to write the summary.
mc: netlist
	-signoff sim signoff/detector.toml recover_mc --schematic --samples $(MC_SAMPLES) --seed $(MC_SEED) --out build/mc
	bin/fog-gauge mc build/mc $(MC_SEED) > char/mc.md
	bin/fog-gauge size

# The split of the noise bench's difference noise into the part that scales
# with the mixer tail and the rest, which sizes the tail. It runs on the
# schematic, and the split is committed.
noise-split: netlist
	signoff sim benches/noise_sources.toml noise_sources --schematic -j 3 --out build/noise
	bin/fog-gauge noise build/noise > char/noise_split.csv
	bin/fog-gauge shares build/noise > char/noise_shares.csv
	bin/fog-gauge size

# The settling study on the extracted detector: a long step at the three
# corners, and the same at half the time step at typical. The summary is
# committed and doc/settling.md takes it in.
settling: netlist layout
	signoff sim benches/settling.toml settling --out build/settling
	signoff sim benches/settling.toml settling_fine --corner typical --out build/settling_fine
	bin/fog-gauge settling build/settling build/settling_fine > char/settling.md

# The outputs over the recover bench's long step at typical, 2 GHz, from
# which doc/recovery.md reads settle_us by hand
settle-check: netlist layout
	signoff sim benches/settling.toml recover_wave --corner typical --out build/settle_check

clean:
	rm -rf build
