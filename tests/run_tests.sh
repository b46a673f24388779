#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_tests.sh    every test of the project, one total
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
for test in tests/test_*.sh; do
    echo "---- $test"
    log=$(mktemp)
    bash "$test" 2>&1 | tee "$log"
    code=${PIPESTATUS[0]}
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    rm -f "$log"
    if [ -z "$line" ]; then
        echo "$test printed no count"
        failed=$((failed + 1))
        continue
    fi
    passed=$((passed + ${line%% passed*}))
    count=${line#*passed, }
    failed=$((failed + ${count%% failed*}))
    if [ "$code" -ne 0 ] && [ "${count%% failed*}" -eq 0 ]; then
        echo "$test exited $code with no failed case"
        failed=$((failed + 1))
    fi
done

echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
