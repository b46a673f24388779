#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_op_check.sh    tests of the operating-point post script
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
python3 tests/op_check.py
