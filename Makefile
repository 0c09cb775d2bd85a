# -----------------------------------------------------------------------------
# Makefile   argyle-loop build, typical loop run and tests
# -----------------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/argyle.toml

SOURCES  := $(wildcard design/src/*.spice)
SCHEMS   := $(patsubst design/src/%.spice,design/%.sch,$(SOURCES))
NETLISTS := $(patsubst design/src/%.spice,build/netlist/%.spice,$(SOURCES))
LOOPRUN  := build/signoff/argyle.sim.loop/spec/loop/tt
RINGRUN  := build/signoff/argyle.sim.ring/spec/ring/tt

.PHONY: all netlists schematics loop tuning test signoff clean

all: loop

# -----------------------------------------------------------------------------
# Schematics and netlists
# -----------------------------------------------------------------------------
schematics: $(SCHEMS)

design/%.sch: design/src/%.spice tools/schgen.py
	$(PYTHON) tools/schgen.py $< $@

netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@

# -----------------------------------------------------------------------------
# Typical-corner runs and plots
# -----------------------------------------------------------------------------
loop: netlists
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py $(LOOPRUN)/loop.txt doc/plots/lock_transient_tt.png "Closed loop on transistors, tt, N = 16 (schematic)"

tuning: netlists
	signoff sim $(CONFIG) ring --corner tt
	$(PYTHON) tools/plot_tuning.py $(RINGRUN)/run.log doc/plots/tuning_tt.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
