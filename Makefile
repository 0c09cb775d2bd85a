# -----------------------------------------------------------------------------
# Makefile   argyle-loop build, typical loop run and tests
# -----------------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/argyle.toml
FIGURES  := bench/figures.toml

SOURCES  := $(wildcard design/src/*.spice)
SCHEMS   := $(patsubst design/src/%.spice,design/%.sch,$(SOURCES))
DRAWN    := ring
NETLISTS := $(patsubst design/src/%.spice,build/netlist/%.spice,$(SOURCES)) $(DRAWN:%=build/netlist/%.spice)
DEPS     := build/deps.stamp
LOOPRUNS := build/signoff/argyle.sim.loop/spec/loop
RINGRUN  := build/signoff/argyle.sim.ring/spec/ring/tt
TABLES   := tt ss_hot ff_cold

.PHONY: all deps netlists layout extracted schematics model loop tuning pump-table figures flow test sw-test signoff clean

all: loop

# -----------------------------------------------------------------------------
# Python packages the scripts and tests import
# -----------------------------------------------------------------------------
deps: $(DEPS)

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# -----------------------------------------------------------------------------
# Schematics, netlists and the model
# -----------------------------------------------------------------------------
schematics: $(SCHEMS)

design/%.sch: design/src/%.spice tools/schgen.py
	$(PYTHON) tools/schgen.py $< $@

netlists: $(NETLISTS) layout extracted

# the ring is drawn by hand, its stage symbol sits beside it
build/netlist/ring.spice: design/ring_stage.sch design/ring_stage.sym

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@

model: sw/argyle_regs.h
	$(MAKE) -C model

# the C register map follows the logic's register block
sw/argyle_regs.h: rtl/regs.sv tools/regmap.py
	$(PYTHON) tools/regmap.py rtl/regs.sv $@

# -----------------------------------------------------------------------------
# Ring core layout
# -----------------------------------------------------------------------------
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && HOME="$${HOME:-$$(mktemp -d)}" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ring.tcl </dev/null >magic.log 2>&1
	@test -s $@

# Magic's extraction with each device's fingers as one instance, for the benches
extracted: build/layout/ring_merged.spice

build/layout/ring_merged.spice: build/layout/ring.gds build/netlist/ring.spice tools/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml ring
	$(PYTHON) tools/merge_fingers.py build/extracted/ring.spice $@

# -----------------------------------------------------------------------------
# Typical-corner runs and plots
# -----------------------------------------------------------------------------
loop: deps netlists model
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py $(LOOPRUNS) doc/plots

tuning: deps netlists
	signoff sim $(CONFIG) ring --corner tt
	$(PYTHON) tools/plot_tuning.py $(RINGRUN)/run.log doc/plots/tuning_tt.png

# the pump table follows f_c on the pump's gain near lock at the CI corners
pump-table: deps netlists model
	for corner in $(TABLES); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/pump-table/$$corner || exit 1; \
	done
	$(PYTHON) tools/pump_table.py rtl/pump_table.svh $(foreach corner,$(TABLES),build/pump-table/$(corner)/spec/model/$(corner)/command.log)

# decks behind figures of the datasheet, run outside CI
figures: deps netlists
	for bench in refrx preset ring_tinv ring_floor modechk_aperture; do \
	  signoff sim $(FIGURES) $$bench --corner tt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Stock OpenROAD flow of the logic, sky130hd
# -----------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run_flow.py

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: deps netlists model
	$(PYTHON) -m pytest -q tests

# the C bring-up cases on the typed parameter set, then the header and build checks
sw-test: deps model
	build/model/argyle_model +params=tests/cases/model_typed_small.txt +scenario=bringup
	$(PYTHON) -m pytest -q tests/test_bringup.py -k "not typed"

signoff: deps netlists model
	signoff run $(CONFIG)

clean:
	rm -rf build
	-$(MAKE) -C model clean
