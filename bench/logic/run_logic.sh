#!/bin/sh
# -----------------------------------------------------------------------------
# run_logic.sh   build the model and run the logic bench
# -----------------------------------------------------------------------------
set -eu

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
cd "$ROOT"

make -C model
exec build/model/argyle_model +params=tests/cases/model_params_tt.txt +scenario=logic
