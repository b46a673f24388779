#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cosim.sh    controller co-simulation check in ngspice
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$root/build/cosim_check
pdk=${PDK_ROOT:-/opt/pdk}
osdi=$pdk/ihp-sg13g2/libs.tech/ngspice/osdi

make -s -C "$root" -f rtl/rtl.mk rtl

rm -rf "$run"
mkdir -p "$run"
cat > "$run/.spiceinit" << SPICEINIT
osdi '$osdi/psp103.osdi'
osdi '$osdi/psp103_nqs.osdi'
osdi '$osdi/r3_cmc.osdi'
osdi '$osdi/mosvar.osdi'
set num_threads=1
SPICEINIT

# fill in the project root the way the sign-off tool does
sed "s|\$ROOT|$root|g" "$root/rtl/tf_ctrl_cosim.spice" > "$run/tf_ctrl_cosim.spice"
sed "s|\$PDK_ROOT|$pdk|g" "$root/rtl/tb/cosim_check.sp" > "$run/cosim_check.sp"

if ! (cd "$run" && ngspice -b cosim_check.sp > cosim_check.log 2>&1); then
    tail -n 30 "$run/cosim_check.log" >&2
    echo "test_cosim: ngspice failed" >&2
    exit 1
fi

# ---- levels --------------------------------------------------------------------
# A measure that did not run prints no line, which counts as a failure.
passed=0
failed=0

if grep -q "Unable to open input file" "$run/cosim_check.log"; then
    echo "FAIL  the controller did not load"
    failed=$((failed + 1))
fi

check() {
    local name=$1 want=$2 value verdict
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$run/cosim_check.log")
    if [ -z "$value" ]; then
        verdict=FAIL
        value=missing
    elif awk -v v="$value" -v want="$want" \
            'BEGIN { exit !((want == "high" && v > 1.1) || (want == "low" && v < 0.1)) }'; then
        verdict=ok
    else
        verdict=FAIL
    fi
    printf '%-4s  %-10s %-12s expected %s\n' "$verdict" "$name" "$value" "$want"
    if [ "$verdict" = ok ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
}

check test_cmd  high
check sel2_cmd  high
check force_cmd low
check sel0_cmd  low
check sel1_cmd  low
check sel3_cmd  low
check test_exit low
check sel2_exit low

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
