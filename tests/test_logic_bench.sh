#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_logic_bench.sh    plants deliberate test bugs in a temporary copy
# ----------------------------------------------------------------------------
# Each variant below is a deliberately broken copy of rtl/tf_ctrl.sv, written
# to a temporary folder at test time. The testbench must report failures for
# every variant and none for the clean design.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

# ---- planted variants --------------------------------------------------------
names=(
    key_b5
    gates_kept_after_exit
    register_kept_after_exit
    exit_on_three_bits
    counter_misaligned
)
edits=(
    "s/8'hB4/8'hB5/"
    "/command == EXIT/,/end else begin/ s/SEL   <= '0;/SEL   <= SEL;/"
    "/command == EXIT/,/end else begin/ s/shift <= '0;/shift <= shift_next;/"
    "s/command == EXIT/command[2:0] == EXIT[2:0]/"
    "/shift_next == KEY/,/end else begin/ s/count <= '0;/count <= 2'd1;/"
)

# run the bench on one copy and print its failure count
failures_of() {
    local source=$1 folder=$2 output
    output=$(TF_CTRL_SOURCE=$source SIGNOFF_DIR=$folder bash "$root/rtl/tb/run_logic.sh")
    sed -n 's/^failures = \([0-9]*\)$/\1/p' <<< "$output"
}

report() {
    local verdict=$1 label=$2
    echo "$verdict  $label"
    if [ "$verdict" = ok ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
}

# ---- clean design --------------------------------------------------------------
clean=$(failures_of "$root/rtl/tf_ctrl.sv" "$work/clean")
if [ "$clean" = 0 ]; then
    report ok "clean design, failures = 0"
else
    report FAIL "clean design, failures = ${clean:-missing}"
fi

# ---- broken copies -------------------------------------------------------------
for i in "${!names[@]}"; do
    name=${names[$i]}
    copy=$work/$name.sv
    sed -e "${edits[$i]}" "$root/rtl/tf_ctrl.sv" > "$copy"

    # an edit that no longer matches would test nothing
    if cmp -s "$copy" "$root/rtl/tf_ctrl.sv"; then
        report FAIL "$name, edit did not apply"
        continue
    fi

    count=$(failures_of "$copy" "$work/$name")
    if [ -n "$count" ] && [ "$count" -gt 0 ]; then
        report ok "$name, failures = $count"
    else
        report FAIL "$name, failures = ${count:-missing}"
    fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
