#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_step_check.sh    tests of the time step check
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
python3 tests/step_check.py
