#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_measures.sh    known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
python3 tests/measures.py
