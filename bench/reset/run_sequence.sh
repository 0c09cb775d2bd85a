#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_sequence.sh   directed sequence testbench of the logic
# -----------------------------------------------------------------------------
exec python3 "$(dirname "$0")/run_sequence.py" "$@"
