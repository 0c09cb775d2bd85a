# -----------------------------------------------------------------------------
# Makefile   Verilator build of the loop model around the logic
# -----------------------------------------------------------------------------
ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD     := $(ROOT)/build/model
VERILATOR ?= verilator
JOBS      ?= 2

RTL       := $(wildcard $(ROOT)/rtl/*.sv)
MODEL_SV  := model_pkg.sv model_refsrc.sv model_refrx.sv model_pfd.sv model_lockwin.sv \
             model_cp.sv model_lpf.sv model_vbias.sv model_ring.sv model_modechk.sv \
             model_div.sv model_duty.sv model_checks.sv model_bus.sv argyle_model.sv
MODEL_CPP := model_main.cpp model_params.cpp model_harness.cpp model_scenarios.cpp model_cases.cpp
BENCH_CPP := $(ROOT)/bench/logic/logic_bench.cpp
SW_SOURCE := $(ROOT)/sw/argyle_bringup.c $(ROOT)/sw/bringup_test.cpp

# Plain -O2 for every host; -march=native is never used. Benches may build
# at the same time, so the Verilator run holds a lock on the build folder.
CFLAGS    := -O2 -std=c++17 -I$(ROOT)/model -I$(ROOT)/sw
VFLAGS    := --cc --exe --build -j $(JOBS) --savable --assert -O3 --x-assign fast --x-initial fast \
             -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-REALCVT \
             --top-module argyle_model -I$(ROOT)/rtl -CFLAGS "$(CFLAGS)" -LDFLAGS "-O2" -MAKEFLAGS "CXX=g++ OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

.PHONY: all check clean

all: $(BUILD)/argyle_model

check:
	@command -v $(VERILATOR) >/dev/null 2>&1 || { echo "error: $(VERILATOR) not found; the model needs Verilator 5" >&2; exit 1; }
	@test -f $(ROOT)/rtl/argyle_logic.sv || { echo "error: rtl/argyle_logic.sv not found" >&2; exit 1; }

$(BUILD)/argyle_model: $(MODEL_SV) $(MODEL_CPP) $(BENCH_CPP) $(SW_SOURCE) $(wildcard *.h $(ROOT)/sw/*.h) $(RTL) $(wildcard $(ROOT)/rtl/*.svh) | check
	@mkdir -p $(BUILD)
	flock $(BUILD)/build.lock $(VERILATOR) $(VFLAGS) --Mdir $(BUILD)/obj -o $(BUILD)/argyle_model \
	  $(MODEL_SV) $(RTL) $(MODEL_CPP) $(BENCH_CPP) $(SW_SOURCE)

clean:
	rm -rf $(BUILD)
