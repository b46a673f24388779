#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py    tests of the run-time and crossing records
# ----------------------------------------------------------------------------
import importlib.util
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_time", ROOT / "tools/bench_time.py")
bench_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_time)
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

from tally import finish, report  # noqa: E402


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


# ---- a complete field log with two ramp decks ------------------------------
LOG = """ramp_coarse: wall time 301 s
ramp_coarse: rail_strong 1.201, emf_sens_v 0.2699
ramp_fine_1: wall time 250 s
ramp_fine_2: wall time 240 s
burst: wall time 412 s
side_mod: wall time 30 s
side_step_10ma: wall time 61 s
modstrong: wall time 380 s
emf_sens_v = 0.284224
field: wall time 1204 s
"""
with tempfile.TemporaryDirectory() as folder:
    log = Path(folder) / "command.log"
    log.write_text(LOG)
    times = bench_time.field_times(log)
expected = {"ramps": 791, "burst": 412, "side": 91, "strong": 380, "total": 1204}
report(times == expected, f"field times {times} (expected {expected})")

# ---- missing and garbled field logs ----------------------------------------
rejected(None, "a missing log fails")
rejected(LOG.replace("field: wall time 1204 s\n", ""), "a log without the total fails")
rejected(LOG.replace("burst: wall time 412 s", "burst: wall time 4l2 s"), "a garbled burst time fails")
rejected(LOG.replace("ramp_coarse: wall time 301 s\n", "").replace("ramp_fine_1: wall time 250 s\n", "")
         .replace("ramp_fine_2: wall time 240 s\n", ""), "a log without a ramp fails")
rejected(LOG.replace("side_mod: wall time 30 s\n", "").replace("side_step_10ma: wall time 61 s\n", ""),
         "a log without an antenna-side deck fails")
rejected(LOG.replace("modstrong: wall time 380 s\n", ""), "a log without the strong-field deck fails")

# ---- CPU time of each bench ------------------------------------------------
RUNS = """34.50 /tmp/clone/build/signoff/tagfront/spec/rail/tt_vdd_1.6
60.25 /tmp/clone/build/signoff/tagfront/spec/rail/ss_cold_vdd_3.5/sample_3
700.00 /tmp/clone/build/signoff/tagfront/spec/field/tt/burst
12.00 /tmp/clone/build/signoff/tf_bandgap/spec/bg_vref/tt
3.00 /tmp/faultcopy/build/work/limiter
"""
seconds, runs = bench_time.bench_seconds(RUNS)
report(abs(seconds[("tagfront", "rail")] - 94.75) < 1e-9 and runs[("tagfront", "rail")] == 2,
       "two rail runs add up to 94.75 s")
report(seconds[("tagfront", "field")] == 700.0 and seconds[("tf_bandgap", "bg_vref")] == 12.0,
       "each configuration's bench kept apart")
report(seconds[("other", "faults and hand runs")] == 3.0, "a run outside sign-off's folders is counted apart")
text = bench_time.table("abc1234", 2700, 9000.0, seconds, runs,
                        {corner: expected for corner in bench_time.CORNERS})
report("tagfront     field             1         11.7" in text and "abc1234" in text
       and "took 150.0 CPU minutes and 2700 s (45.0 min)" in text
       and "tt           791    412     91     380   1204" in text, "table holds the benches, the totals and the field")
report(text.index("field") < text.index("rail"), "the most expensive bench comes first")
for label, bad in [("an empty run log fails", ""), ("a garbled run line fails", "3a.5 /x/build/signoff\n")]:
    try:
        bench_time.bench_seconds(bad)
        report(False, label + " (nothing raised)")
    except bench_time.TimeError:
        report(True, label)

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

found = crossings.verdict(1, SIM)
report(found == expected, "rows of a run that exits 1 on a missed row are read")
found = crossings.verdict(1, "Traceback (most recent call last)\nKeyError: 'x'\n")
report(len(found) == 1 and found[0][1] == "did not run (exit 1)", "a run without rows did not run")
found = crossings.verdict(0, "")
report(len(found) == 1 and found[0][1] == "did not run (exit 0)", "an empty run did not run, even with exit 0")

finish()
