#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_check.py    tests of the time step check
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("step_check", ROOT / "tools/step_check.py")
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)

from tally import finish, report  # noqa: E402


def raised(action, label):
    try:
        action()
    except step_check.StepError:
        report(True, label)
        return
    report(False, label + " (nothing raised)")


# ---- figures from a log ----------------------------------------------------
LOG = """rail_0              =  1.208220e+00 from=  3.500000e-05 to=  4.000100e-05
err_mv = 8.22
ibyp_ua = 18.1568
pad_drop_mv = 0.182
err_mv = 8.25
Note: Simulation executed from .control section
"""
found = step_check.figures(LOG)
report(found.get("err_mv") == 8.25 and found.get("pad_drop_mv") == 0.182 and "rail_0" not in found,
       f"figures read, the last value of each ({found})")

# ---- known answer ----------------------------------------------------------
reference = {"err_mv": 8.22, "pad_drop_mv": 0.182}
chosen = {"err_mv": 8.25, "pad_drop_mv": 0.183}
rows = step_check.compare(reference, chosen, ["err_mv", "pad_drop_mv"])
expected = [("err_mv", 8.22, 8.25, 0.03, True), ("pad_drop_mv", 0.182, 0.183, 0.001, True)]
report(len(rows) == 2 and all(r[0] == e[0] and abs(r[3] - e[3]) < 1e-9 and r[4] == e[4]
                              for r, e in zip(rows, expected)), f"comparison of two runs ({rows})")

results = [{"bench": "rail", "corner": "tt", "supply": 1.6, "reference_s": 52.04, "chosen_s": 17.5,
            "rows": rows}]
text = step_check.table(results, "abc1234", [("rail", "tmax=1e-08, tload=4e-05", "tmax=1e-07, tload=4e-05")])
line = "rail       tt        1.6     err_mv        8.2200        8.2500        +0.0300     52.0         17.5      yes"
report(line in text, "table row of a met figure")
report("abc1234" in text and "tmax=1e-07, tload=4e-05" in text, "table names the commit and the settings")
report(step_check.verdict(results), "every figure met passes")

# ---- missing figures -------------------------------------------------------
raised(lambda: step_check.compare({"err_mv": 8.22}, chosen, ["err_mv", "pad_drop_mv"]),
       "a figure missing from the reference fails")
raised(lambda: step_check.compare(reference, {"err_mv": 8.22}, ["err_mv", "pad_drop_mv"]),
       "a figure missing from the chosen run fails")

# ---- differences over the limit, in both orders ----------------------------
for label, value in (("above", 8.3201), ("below", 8.1199)):
    rows = step_check.compare(reference, {"err_mv": value, "pad_drop_mv": 0.182}, ["err_mv", "pad_drop_mv"])
    results = [{"bench": "rail", "corner": "ss_cold", "supply": 3.5, "reference_s": 1, "chosen_s": 1,
                "rows": rows}]
    report(not rows[0][4] and not step_check.verdict(results), f"a chosen figure 0.1001 mV {label} fails")
    row = [line for line in step_check.table(results, "abc1234", []).splitlines() if line.startswith("rail")]
    report(len(row) == 2 and row[0].endswith(" no") and row[1].endswith(" yes"), f"its row reads no ({label})")
rows = step_check.compare(reference, {"err_mv": 8.32, "pad_drop_mv": 0.182}, ["err_mv"])
report(rows[0][4], "a difference of exactly 0.1 mV is met")

error = [{"bench": "testmode", "corner": "ff_hot", "supply": 2.5, "error": "exited with 1"}]
report(not step_check.verdict(error) and "exited with 1" in step_check.table(error, "abc1234", []),
       "a failed run fails and is listed")

# ---- whole script with a stand-in signoff ----------------------------------
# The stand-in writes run.log with the figures in STANDIN_LOG, or exits 1.
STANDIN = """#!/usr/bin/env python3
import os, sys
from pathlib import Path
args = sys.argv[1:]
out = Path(args[args.index("--out") + 1])
if os.environ.get("STANDIN_EXIT"):
    sys.exit(int(os.environ["STANDIN_EXIT"]))
run = out / "spec" / args[2] / "tt"
run.mkdir(parents=True, exist_ok=True)
reference = "tmax=1e-08" in args
(run / "run.log").write_text(os.environ["STANDIN_LOG" if reference else "STANDIN_CHOSEN"])
if os.environ.get("STANDIN_ROW"):
    print(os.environ["STANDIN_ROW"])
    sys.exit(1)
"""


def whole(log, chosen, exit_code="", row=""):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "signoff").write_text(STANDIN)
        (folder / "signoff").chmod(0o755)
        env = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", STANDIN_LOG=log,
                   STANDIN_CHOSEN=chosen, STANDIN_EXIT=exit_code, STANDIN_ROW=row)
        result = subprocess.run([sys.executable, str(ROOT / "tools/step_check.py"), "--bench", "bg_vref",
                                 "--corner", "tt", "--build", str(folder / "build"),
                                 "--out", str(folder / "step_check.rst")],
                                env=env, capture_output=True, text=True)
        written = (folder / "step_check.rst").read_text() if (folder / "step_check.rst").exists() else ""
    return result.returncode, written


GOOD = "err_mv = 7.718\nvref_mv = 1207.72\n"
code, written = whole(GOOD, "err_mv = 7.75\nvref_mv = 1207.75\n")
report(code == 0 and "yes" in written, f"stand-in runs within the limit pass (exit {code})")
code, written = whole(GOOD, "err_mv = 7.95\nvref_mv = 1207.95\n")
report(code != 0, f"stand-in runs over the limit fail (exit {code})")
code, written = whole(GOOD, "reference_dead = 1\n")
report(code != 0 and "missing" in written, f"a chosen run with no figure fails (exit {code})")
code, written = whole(GOOD, GOOD, exit_code="1")
report(code != 0 and "exited with 1" in written, f"a failed run fails (exit {code})")
code, written = whole(GOOD, "err_mv = 7.75\nvref_mv = 1207.75\n",
                      row="row other_row, missed on the schematic: 9 mV (at most 6) at tt")
report(code == 0 and "yes" in written, f"a run that misses another row is still compared (exit {code})")
code, written = whole(GOOD, GOOD, row="row bandgap_mismatch, not measured: 1 of 1 runs gave no value")
report(code != 0 and "exited with 1" in written, f"a run that gave no value fails (exit {code})")

finish()
