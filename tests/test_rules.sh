#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rules.sh    tests of the latch-up and wide-metal checks
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
"${PYTHON_EXE:-python3}" tests/rules.py
