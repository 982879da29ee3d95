# Micromixer build and sign-off

CELLS := bias rf_stage quad lo_buffer if_tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := rf_stage quad
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIG := signoff/micromixer.toml
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conversion
CORNER ?= typ

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= python3

.PHONY: all netlist layout sim signoff crossings test unit clean

all: netlist layout

# Netlist the leaf cells from their schematics
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/%.sym design/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }

# Draw the RF stage and the quad, each in a folder of its own
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/pcells.py
	@mkdir -p $(@D)/$*
	rm -f $(@D)/$*/*.mag $@
	cd $(@D)/$* && PROJECT_ROOT=$(CURDIR) magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/$< < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no GDS"; exit 1; }

# Run one bench at one corner while designing
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off of every configuration, then show every figure of the mixer by corner
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff: $$config"; signoff run $$config || status=1; \
	done; \
	cat build/signoff/micromixer/spec/table.md build/signoff/micromixer/spec/values.csv || status=1; \
	exit $$status

# Run the shortest bench of each block at the crossings, outside CI, and write their table
# A row missed at a crossing still gets its table, so signoff's verdict does not stop make here.
crossings: netlist layout
	-signoff run crossings/crossings.toml --only spec
	tclsh scripts/crossings.tcl crossings/crossings.toml build/signoff/crossings doc/crossings.md "make crossings"

# Run the project's own tests, then the sign-off
unit:
	tclsh tests/all.tcl

test: netlist layout unit signoff

clean:
	rm -rf build
