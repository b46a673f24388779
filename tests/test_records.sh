#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_records.sh    tests of the run-time and crossing records
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
python3 tests/records.py
