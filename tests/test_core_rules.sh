#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_core_rules.sh    latch-up and wide-metal checks on the drawn core
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
if ! make --no-print-directory layout; then
    echo "FAIL the drawn core could not be built"
    echo "0 passed, 1 failed"
    exit 1
fi
for gds in build/gds/tf_ldo_pass.gds build/gds/tf_ldo_ea.gds build/gds/tf_bandgap.gds; do
    if "${PYTHON_EXE:-python3}" tools/rules.py "$gds"; then
        echo "ok   $gds"
        passed=$((passed + 1))
    else
        echo "FAIL $gds"
        failed=$((failed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
