PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := cedrel_pair cedrel_avg cedrel_trim cedrel_stage2 cedrel_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist layout test signoff trim band plots crossings clean

all: netlist layout

netlist: $(NETLISTS) build/xschem/cedrel_core.spice

# The core's schematic for LVS and simulation: its three leaf cells and the level that joins them
build/xschem/cedrel_core.spice: build/xschem/cedrel_pair.spice build/xschem/cedrel_avg.spice build/xschem/cedrel_trim.spice spice/cedrel_core.spice
	cat $^ > $@

# xschem writes the top level with its .subckt line, and any continuation of it, commented out
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/$* $<
	sed -e '/^\*\*\.subckt /,/^\*\.[a-z]*pin /s/^\*+ /+ /' -e 's/^\*\*\.subckt /.subckt /' \
		-e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

# Magic draws the input network into build/layout; each generated device is a subcell there
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cedrel_core.mag

build/layout/cedrel_core.mag: layout/cedrel_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cedrel_core.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -f $@ || { echo "magic wrote no cedrel_core.mag; see build/layout/magic.log"; exit 1; }

# One test reads the drawn core's area, so the core is drawn first
test: build/layout/cedrel_core.mag
	python3 -m pytest -q tests

signoff: netlist layout
	signoff run signoff/cedrel_core.toml
	signoff run signoff/cedrel.toml

# Production trim over a long fixed-seed Monte Carlo on the extracted core, outside CI: each sample is
# trimmed at 27 C and 1.8 V and measured at its corner; doc/trim keeps the record, failures too
TRIM_PLAN := tt:200 ss_cold:50 ff_hot:50
TRIM_JOBS ?= 6

trim: netlist layout
	@rm -rf build/trim && mkdir -p build/trim
	@for entry in $(TRIM_PLAN); do corner=$${entry%%:*}; samples=$${entry##*:}; \
	    echo "== cmrr at $$corner, $$samples samples"; \
	    signoff sim signoff/cedrel.toml cmrr --corner $$corner --samples $$samples -j $(TRIM_JOBS) \
	        --out build/trim/$$corner > build/trim/$$corner.log 2>&1 \
	        || echo "   signoff sim reported a failure at $$corner; see build/trim/$$corner.log"; \
	done
	python3 -m tools.trim_record build/trim $(TRIM_PLAN)

# CMRR from 1 kHz to 1 MHz at the code trimmed at 20 kHz, by AC analysis, outside CI; doc/band.rst
# and doc/plots/cmrr_band.png keep the results
BAND_PLAN := tt:10 ff_hot:10

band: netlist layout
	@rm -rf build/band && mkdir -p build/band
	@for entry in $(BAND_PLAN); do corner=$${entry%%:*}; samples=$${entry##*:}; \
	    echo "== band at $$corner, $$samples samples"; \
	    signoff sim sweeps/cedrel.toml band --corner $$corner --samples $$samples -j $(TRIM_JOBS) \
	        --out build/band/$$corner > build/band/$$corner.log 2>&1 \
	        || echo "   signoff sim reported a failure at $$corner; see build/band/$$corner.log"; \
	done
	python3 -m tools.band_record build/band $(BAND_PLAN)

# Each block's shortest bench once at the crossings of the ranges, outside CI; doc/crossings.rst
# keeps the results
CROSSING_CORNERS := ff_lowv_hot ss_rclow_cold ff_rchigh_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := gain buffer averager servo trim supply startup function

crossings: netlist layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    echo "== $$bench $$corner"; \
	    signoff sim crossings/cedrel.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    cp build/signoff/cedrel-crossings.sim.$$bench/spec/table.md build/crossings/$$bench.$$corner.md \
	        || echo "   $$bench at $$corner left no table, see build/crossings/$$bench.$$corner.log"; \
	done; done
	python3 -m tools.crossings build/crossings > doc/crossings.rst

# Datasheet curves, from the last single-bench runs on the extracted core: signoff sim with
# signoff/cedrel.toml for trim, buffer and noise at tt
plots: pinout
	python3 -m pip install -q --disable-pip-version-check matplotlib klayout
	python3 -m tools.plots

# The drawn core's port labels and bounding box, for the datasheet
pinout: build/layout/cedrel_core.mag
	PDK_ROOT=$(PDK_ROOT) python3 -m tools.pinout

clean:
	rm -rf build
