#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic.sh    compile and run the controller testbenches
# ----------------------------------------------------------------------------
set -euo pipefail

# TF_CTRL_SOURCE points the benches at another copy of the design.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
design=${TF_CTRL_SOURCE:-$root/rtl/tf_ctrl.sv}
mkdir -p "$out"

# run one bench and print its closing count
run_bench() {
    local bench=$1 figure=$2 line count

    if ! iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" \
            "$design" "$root/rtl/tb/$bench.sv" > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "run_logic: $bench does not compile" >&2
        return 1
    fi

    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        tail -n 20 "$out/$bench.log" >&2
        echo "run_logic: $bench did not finish" >&2
        return 1
    fi

    count=$(grep -cE "^$figure = [0-9]+$" "$out/$bench.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "run_logic: $bench printed $count lines of '$figure = N'" >&2
        return 1
    fi
    line=$(grep -E "^$figure = [0-9]+$" "$out/$bench.log")
    echo "$line"
}

run_bench tf_ctrl_tb       failures
run_bench tf_ctrl_reset_tb unknowns
