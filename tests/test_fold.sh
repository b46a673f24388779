#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_fold.sh    tests of the resistor body fold
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
python3 tests/fold.py
