#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fold.py    tests of the resistor body fold
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fold", ROOT / "tools/fold.py")
fold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold)

spec = importlib.util.spec_from_file_location("fold_check", ROOT / "tools/fold_check.py")
fold_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_check)

SMALL = (ROOT / "tests/cases/fold_small.spice").read_text()
from tally import finish, report  # noqa: E402


def rejected(text, label, ground="VSS"):
    try:
        header, ports, elements, tail = fold.read(text)
        fold.fold(ports, elements, ground)
    except fold.FoldError:
        report(True, label)
        return
    report(False, label + " (nothing raised)")


def caps(result):
    """Capacitance by unordered node pair, in fF."""
    table = {}
    for kind, name, nodes, farads, line in result:
        if kind == "C":
            key = tuple(sorted(nodes))
            table[key] = table.get(key, 0.0) + farads * 1e15
    return table


# ---- known answer ----------------------------------------------------------
# Bodies net_1_0 and net_2_0 lose 3, 3 and 1.4 fF; A gets 2 + 0.5 fF and B
# gets 3 fF onto VSS. A-B 5, A-VSS 4 and MID-B 1 stay.
header, ports, elements, tail = fold.read(SMALL)
result, found, before, after = fold.fold(ports, elements)
table = caps(result)
report(found == {"net_1_0", "net_2_0"}, "both bodies found by structure")
report(abs(before * 1e15 - 22.9) < 1e-9, "22.9 fF extracted")
report(abs(after * 1e15 - 15.5) < 1e-9, "15.5 fF kept")
report(abs(table.get(("A", "VSS"), 0) - 6.5) < 1e-9, "A to VSS is 4 + 2 + 0.5 fF")
report(abs(table.get(("B", "VSS"), 0) - 3.0) < 1e-9, "B to VSS is 3 fF")
report(abs(table.get(("A", "B"), 0) - 5.0) < 1e-9, "A to B stays 5 fF")
report(abs(table.get(("B", "MID"), 0) - 1.0) < 1e-9, "MID to B stays 1 fF")
report(not any(node in found for e in result for node in e[2]), "no body node left")
report(sum(1 for e in result if e[0] == "X") == 3, "every device kept")
report(not any(e[0] == "R" for e in result), "the ties are gone")

# Body names mean nothing: renamed bodies fold the same way.
renamed = SMALL.replace("net_1_0", "QA").replace("net_2_0", "xloop_vref")
header, ports, elements, tail = fold.read(renamed)
result, found, before, after = fold.fold(ports, elements)
report(found == {"QA", "xloop_vref"} and abs(after * 1e15 - 15.5) < 1e-9,
       "bodies with signal-like names fold the same")

# ---- must fail -------------------------------------------------------------
rejected(SMALL.replace("X1 MID B VSS", "X1 MID net_2_0 VSS"), "a body that touches a device")
rejected(SMALL.replace("Cw8 MID B 1f", "Rx net_1_0 B 1k"), "a body that touches a resistor")
rejected(SMALL.replace("Rfloat1 net_2_0 0 1e15", "Rfloat1 net_2_0 0 1e15\nRfloat2 net_2_0 0 1e15"),
         "a body with two ties")
rejected(SMALL.replace("Rfloat0 net_1_0 0", "Rfloat0 net_1_0 A"), "a high-value resistor not to ground")
rejected(SMALL.replace("Rfloat0 net_1_0 0", "Rfloat0 B 0"), "a tie on a port")
rejected(SMALL.replace("Cw0 A B 5f", "Cw0 A B 0.1f").replace("Cw1 A VSS 4f", "Cw1 A VSS 0.1f"),
         "less than half of the capacitance kept")
rejected(SMALL.replace("Cw4 net_1_0 A 2f", "Cw4 net_1_0 A two"), "a garbled value")
rejected(SMALL.replace(".ends small", ""), "a netlist cut short")
rejected(SMALL.replace(".subckt small A B MID VSS", ""), "no subcircuit line")
rejected(SMALL.replace("Cw5", "L5"), "an element of unknown kind")
rejected(SMALL, "a ground that is not a port", ground="GND")
rejected("", "an empty netlist")

# ---- dropped instance options ----------------------------------------------
# Both schematic npn carry selft=0, so the extracted ones get it, the one that
# already has an option keeps its own, and other devices are left alone.
SCHEMATIC = """.subckt core Q R VSS
XQ1 Q Q VSS VSS npn13G2 Nx=1 selft=0 ; diode
XQ2 R R VSS VSS npn13G2
+ Nx=1 selft=0
XM1 Q R VSS VSS sg13_hv_nmos w=1u l=1u
.ends core"""
EXTRACTED = """.subckt core Q R VSS
X0 Q Q VSS VSS npn13g2 nx=1
X1 R R VSS VSS npn13g2 nx=1 selft=1
X2 Q R VSS VSS sg13_hv_nmos w=1u l=1u
.ends core"""
chosen = fold.options(SCHEMATIC)
report(chosen == {"npn13g2": "0"}, f"the schematic's selft read past a comment and a continuation ({chosen})")
header, ports, elements, tail = fold.read(EXTRACTED)
restored, count = fold.restore(elements, chosen)
lines = {e[1]: e[4] for e in restored}
report(count == 1 and lines["X0"].endswith("nx=1 selft=0"), "selft=0 added to the bare npn")
report(lines["X1"].endswith("selft=1") and "selft=0" not in lines["X1"], "an npn with its own selft keeps it")
report("selft" not in lines["X2"], "a MOS device gets no selft")
try:
    fold.options(SCHEMATIC.replace("npn13G2 Nx=1 selft=0 ; diode", "npn13G2 Nx=1 ; diode"))
    report(False, "npn that differ in selft fail (nothing raised)")
except fold.FoldError:
    report(True, "npn that differ in selft fail")
plain = fold.options(SCHEMATIC.replace("selft=0", ""))
report(plain == {}, f"a schematic without selft restores nothing ({plain})")

# ---- command ---------------------------------------------------------------
with tempfile.TemporaryDirectory() as folder:
    target = Path(folder) / "out.spice"
    run = subprocess.run([sys.executable, str(ROOT / "tools/fold.py"), str(ROOT / "tests/cases/fold_small.spice"),
                          str(target)], capture_output=True, text=True)
    text = target.read_text() if target.is_file() else ""
    report(run.returncode == 0 and "Generated by tools/fold.py" in text and "net_1_0" not in text,
           "the command writes the folded netlist with its banner")
    run = subprocess.run([sys.executable, str(ROOT / "tools/fold.py"), str(Path(folder) / "none.spice"),
                          str(target)], capture_output=True, text=True)
    report(run.returncode != 0, "a missing netlist fails the command")
    schematic = Path(folder) / "core.spice"
    schematic.write_text(SCHEMATIC)
    source = Path(folder) / "extracted.spice"
    source.write_text(EXTRACTED)
    run = subprocess.run([sys.executable, str(ROOT / "tools/fold.py"), str(source), str(target),
                          "--schematic", str(schematic)], capture_output=True, text=True)
    text = target.read_text() if target.is_file() else ""
    report(run.returncode == 0 and "X0 Q Q VSS VSS npn13g2 nx=1 selft=0" in text and "1 instance options restored" in text,
           "the command restores selft from the schematic")
    run = subprocess.run([sys.executable, str(ROOT / "tools/fold.py"), str(source), str(target),
                          "--schematic", str(Path(folder) / "none.spice")], capture_output=True, text=True)
    report(run.returncode != 0, "a missing schematic fails the command")

# ---- comparison of the two netlists ----------------------------------------
PRINTED = """rail tt vdd=1.6: rail_0=1.2082, err_mv=8.22, pad_drop_mv=0.182
rail tt vdd=3.5: rail_0=1.2079, err_mv=7.938, pad_drop_mv=0.185
rail tt vdd=1.6 mismatch: err_mv=1.377..26.824(sigma 8.13)
row rail_accuracy, met: 8.22 mV (at most 60) at tt vdd=1.6"""
cases = fold_check.figures(PRINTED, "rail")
report(sorted(cases) == ["tt vdd=1.6", "tt vdd=3.5"] and cases["tt vdd=3.5"]["err_mv"] == 7.938,
       "printed cases read, mismatch summary left out")
shifted = fold_check.figures(PRINTED.replace("8.22", "8.37"), "rail")
rows = fold_check.compare(cases, shifted, "err_mv", 0.1, "abs")
report([row[4] for row in rows] == [False, True] and abs(rows[0][3] - 0.15) < 1e-9,
       "0.15 mV off fails a 0.1 mV bound")
rows = fold_check.compare(shifted, cases, "err_mv", 0.1, "abs")
report([row[4] for row in rows] == [False, True] and abs(rows[0][3] + 0.15) < 1e-9,
       "the same difference fails in the other order")
rows = fold_check.compare(cases, fold_check.figures(PRINTED.replace("7.938", "8.4"), "rail"),
                          "err_mv", 0.05, "rel")
report([row[4] for row in rows] == [True, False], "5.8 % off fails a 5 % bound only where it is over")


def check_raises(call, label):
    try:
        call()
    except fold_check.CheckError:
        report(True, label)
        return
    report(False, label + " (nothing raised)")


rows = fold_check.compare(cases, fold_check.figures(PRINTED.replace("7.938", "8.3"), "rail"),
                          "err_mv", 0.05, "rel")
report(all(row[4] for row in rows), "4.6 % off meets a 5 % bound")
check_raises(lambda: fold_check.compare(cases, fold_check.figures(PRINTED.replace("err_mv=7.938, ", ""), "rail"),
                                        "err_mv", 0.1, "abs"), "a figure missing on one netlist")
check_raises(lambda: fold_check.compare(cases, fold_check.figures(PRINTED.splitlines()[0], "rail"),
                                        "err_mv", 0.1, "abs"), "a case missing on one netlist")
check_raises(lambda: fold_check.compare({}, {}, "err_mv", 0.1, "abs"), "no case printed at all")

finish()
