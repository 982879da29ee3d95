# Micromixer build and sign-off

CELLS := bias rf_stage quad lo_buffer if_tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/micromixer.toml
BENCH ?= conversion
CORNER ?= typ

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlist sim signoff test unit clean

all: netlist

# Netlist the leaf cells from their schematics
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/%.sym design/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }

# Run one bench at one corner while designing
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off and show every figure by corner
signoff: netlist
	signoff run $(CONFIG)
	@cat build/signoff/micromixer/spec/table.md
	@cat build/signoff/micromixer/spec/values.csv

# Run the project's own tests, then the sign-off
unit:
	tclsh tests/all.tcl

test: netlist unit signoff

clean:
	rm -rf build
