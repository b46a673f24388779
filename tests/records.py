#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py    tests of the run-time and crossing records
# ----------------------------------------------------------------------------
import importlib.util
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_time", ROOT / "tools/bench_time.py")
bench_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_time)
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

passed = 0
failed = 0


def report(ok, text):
    global passed, failed
    passed += ok
    failed += not ok
    print(("ok   " if ok else "FAIL ") + text)


def rejected(text, label):
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "command.log"
        if text is not None:
            log.write_text(text)
        try:
            bench_time.field_times(log)
        except bench_time.TimeError:
            report(True, label)
            return
    report(False, label + " (nothing raised)")


# ---- a complete log with a second fine ramp --------------------------------
LOG = """ramp_coarse: wall time 301 s
ramp_coarse: rail_strong 1.201, emf_sens_v 0.2699
ramp_fine_1: wall time 250 s
ramp_fine_2: wall time 240 s
burst: wall time 412 s
emf_sens_v = 0.284224
field: wall time 1204 s
"""
with tempfile.TemporaryDirectory() as folder:
    log = Path(folder) / "command.log"
    log.write_text(LOG)
    times = bench_time.field_times(log)
expected = {"coarse": 301, "fine": 490, "burst": 412, "total": 1204}
report(times == expected, f"field times {times} (expected {expected})")

text = bench_time.table({corner: expected for corner in bench_time.CORNERS}, 2700, "abc1234")
row = "tt                 301        490    412   1204"
report(row in text and "2700 s (45.0 min)" in text and "abc1234" in text, "table holds the row and the CI time")

# ---- missing and garbled logs ----------------------------------------------
rejected(None, "a missing log fails")
rejected(LOG.replace("field: wall time 1204 s\n", ""), "a log without the total fails")
rejected(LOG.replace("burst: wall time 412 s", "burst: wall time 4l2 s"), "a garbled burst time fails")
rejected(LOG.replace("ramp_fine_1: wall time 250 s\nramp_fine_2: wall time 240 s\n", ""),
         "a log without a fine ramp fails")

# ---- crossings: rows as signoff sim prints them ----------------------------
SIM = """limiter ff_hot_1v6: leak=-5.9e-07, i_2v0_ua=0.59
row limiter_clamp, met on the schematic: 2.319305 V (at most 3.5) at ff_hot_1v6
row limiter_onset, missed on the schematic: 2.7871 V (at least 2.05, at most 2.15) at ss_bcs
row bandgap_stability, met: 71.3353 deg (at least 45) at ff_hot_1v6 vdd=3.5; 2 values from 71.3 to 72.9
Not a sign-off.
"""
found = crossings.rows(SIM)
expected = [("limiter_clamp", "met on the schematic", "2.319305 V (at most 3.5)"),
            ("limiter_onset", "missed on the schematic", "2.7871 V (at least 2.05, at most 2.15)"),
            ("bandgap_stability", "met", "71.3353 deg (at least 45)")]
report(found == expected, f"crossing rows read with their status ({found})")
try:
    crossings.rows("row limiter_clamp met 2.3 V\n")
    report(False, "a garbled row line fails (nothing raised)")
except crossings.CrossingError:
    report(True, "a garbled row line fails")
with tempfile.TemporaryDirectory() as folder:
    empty = Path(folder) / "empty.toml"
    empty.write_text('include = "signoff/tagfront.toml"\n')
    try:
        crossings.crossings(empty)
        report(False, "a crossing file with no corner fails (nothing raised)")
    except crossings.CrossingError:
        report(True, "a crossing file with no corner fails")
text = crossings.table([(("tf_limiter", "limiter"), [("ss_bcs", expected[1:2])])], ["ss_bcs"],
                       {"limiter_onset": "ff_hot"})
report("missed on the schematic (placed at ff_hot)" in text, "a row placed at named corners is marked")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
