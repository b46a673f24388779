#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_nocosim.sh    field bench without its compiled controller
# ----------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}
models=$pdk/ihp-sg13g2/libs.tech/ngspice/models
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ---- tree without build/rtl ------------------------------------------------
# A copy of the sources with nothing built, and a typical-corner header and
# schematic netlist such as signoff hands the bench.
mkdir -p "$work/tree" "$work/run"
cp -r "$root/benches" "$root/cells" "$root/rtl" "$work/tree/"
cat > "$work/header.spice" << HEADER
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ
HEADER
for cell in "$work"/tree/cells/tf_*.spice; do
    echo ".include $cell"
done > "$work/netlist.spice"

# ---- run -------------------------------------------------------------------
(cd "$work/tree" && SIGNOFF_DIR="$work/run" SIGNOFF_CORNER=tt \
    SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/netlist.spice" \
    python3 benches/field.py > "$work/out.log" 2> "$work/err.log")
code=$?

passed=0
failed=0
verdict() {
    if [ "$1" = ok ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
    printf '%-4s  %s\n' "$1" "$2"
}

if [ "$code" -ne 0 ]; then
    verdict ok "field bench exits $code without the controller"
else
    verdict FAIL "field bench exits 0 without the controller"
fi
if grep -q "controller" "$work/err.log"; then
    verdict ok "its message names the controller"
else
    verdict FAIL "its message does not name the controller: $(tail -n 1 "$work/err.log")"
fi
if [ -z "$(find "$work/run" -name deck.log)" ]; then
    verdict ok "no deck was simulated"
else
    verdict FAIL "a deck was simulated without the controller"
fi
if grep -q "=" "$work/out.log"; then
    verdict FAIL "figures were printed: $(head -n 1 "$work/out.log")"
else
    verdict ok "no figure was printed"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
