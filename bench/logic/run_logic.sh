#!/bin/sh
# -----------------------------------------------------------------------------
# run_logic.sh   build the model and run the logic bench
# -----------------------------------------------------------------------------
set -eu

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
cd "$ROOT"

make -C model
build/model/argyle_model +params=tests/cases/model_params_tt.txt +scenario=logic

# CPU of the build and the run, from this shell's waited-for children
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($16 + $17) / tick }' "/proc/$$/stat"
