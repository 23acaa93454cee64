PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := cedrel_pair cedrel_avg cedrel_trim cedrel_stage2 cedrel_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff trim plots clean

all: netlist

netlist: $(NETLISTS)

# xschem writes the top level with its .subckt line, and any continuation of it, commented out
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/$* $<
	sed -e '/^\*\*\.subckt /,/^\*\.[a-z]*pin /s/^\*+ /+ /' -e 's/^\*\*\.subckt /.subckt /' \
		-e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

test:
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/cedrel.toml

# Production trim on the schematic: ten fixed-seed mismatch samples at tt, CMRR before and after
trim: netlist
	signoff sim signoff/cedrel.toml cmrr --corner tt --samples 10

# Datasheet curves, from the last sign-off run
plots:
	python3 -m tools.plots

clean:
	rm -rf build
