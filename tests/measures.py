#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measures.py    known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
"""Run each bench deck with a stand-in of known behaviour in place of the circuit.

The decks are used as they are, so the measurement lines under test are the
ones that sign-off runs. Only the include of the circuit is swapped.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
SPICEINIT = f"osdi '{KIT}/osdi/psp103.osdi'\nosdi '{KIT}/osdi/r3_cmc.osdi'\nset num_threads=1\n"
HEADER = f".lib {KIT}/models/cornerMOShv.lib mos_tt\n"

passed = 0
failed = 0


def report(ok, text):
    global passed, failed
    passed += ok
    failed += not ok
    print(("ok   " if ok else "FAIL ") + text)


def run(deck, swap, standin, params="", drop=None):
    """Figures printed by DECK with the line SWAP replaced by STANDIN, less the line starting DROP."""
    text = (ROOT / "benches" / deck).read_text()
    if drop:
        text = re.sub(rf"(?m)^{re.escape(drop)}.*$", "", text)
    if swap not in text:
        raise SystemExit(f"measures: {deck} has no line {swap!r}")
    body = HEADER + f".include {ROOT / 'tests/cases' / standin}\n" + params
    text = text.replace(swap, body, 1)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        (Path(folder) / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\b", result.stdout):
        figures[name] = float(value)
    return figures


def near(figures, name, expected, tolerance, label):
    value = figures.get(name)
    ok = value is not None and abs(value - expected) <= tolerance
    report(ok, f"{label}: {name} = {value} (expected {expected} +/- {tolerance})")


def absent(figures, name, label):
    report(name not in figures, f"{label}: {name} is not printed ({figures.get(name)})")


# ---- field -----------------------------------------------------------------
# Sensitivity EMF 0.6 * 0.49 = 0.294 V, antenna 0.9992 of it. Settling to 2 %
# of 1.2 V takes 2 us * ln 50 = 7.82 us. Ripple 2 mV peak to peak. The
# 200 ohm modulator gives 196.1 / |200.1 + j272.6| against 0.9992, so 42.0 %.
# The rail drops 30 mV while MOD is high, plus 1 mV of ripple.
field = run("field.sp", ".include tagfront.inc", "field_standin.spice")
for name, expected, tolerance in [
    ("emf_sens_v", 0.294, 0.006),
    ("vant_sens_v", 0.2938, 0.006),
    ("t_settle_us", 7.82, 0.15),
    ("ripple_mv", 2.0, 0.15),
    ("dip_pct", 42.0, 1.0),
    ("mod_rail_err_mv", 31.0, 0.5),
    ("rail_err_mv", 31.0, 0.5),
    ("bridge_ua", 50.0, 0.5),
    ("gap_ring_pct", 0.0, 0.5),
    ("stress_v", 3.0, 0.01),
]:
    near(field, name, expected, tolerance, "field")

dead = run("field.sp", ".include tagfront.inc", "field_standin_dead.spice")
absent(dead, "t_settle_us", "field, rail never up")
absent(dead, "dip_pct", "field, rail never up")

# ---- limiter ---------------------------------------------------------------
limiter = run("limiter.sp", ".include ../cells/tf_limiter.spice", "limiter_standin.spice")
for name, expected, tolerance in [
    ("onset_v", 2.1, 0.005),
    ("i_2v0_ua", 0.3679, 0.005),
    ("vrect_10ma_v", 3.021, 0.005),
    ("step_peak_v", 3.021, 0.02),
    ("step_peak_closed_v", 3.021, 0.02),
]:
    near(limiter, name, expected, tolerance, "limiter")

dead = run("limiter.sp", ".include ../cells/tf_limiter.spice", "limiter_standin_dead.spice")
absent(dead, "onset_v", "limiter, never conducts")

# ---- rail: the worse of two errors, in both orders -------------------------
for first, second in [("10m", "-25m"), ("25m", "-10m"), ("-25m", "10m")]:
    rail = run("rail.sp", ".include tagfront.inc", "rail_standin.spice", f".param first={first} second={second}\n")
    near(rail, "err_mv", 25.0, 0.1, f"rail, errors {first} then {second}")
rail = run("rail.sp", ".include tagfront.inc", "rail_standin.spice", ".param first=0 second=0\n")
near(rail, "pad_drop_mv", 0.2, 0.01, "rail, 20 uA through 10 ohm")
near(rail, "ibyp_ua", 20.0, 0.2, "rail")

# ---- test mode: the bus error in both signs --------------------------------
for offset in ["1.5m", "-1.5m"]:
    testmode = run("testmode.sp", ".include tagfront.inc", "testmode_standin.spice", f".param offset={offset}\n")
    near(testmode, "vref_err_mv", 1.5, 0.01, f"testmode, bus offset {offset}")
near(testmode, "ibyp_ua", 20.0, 0.2, "testmode, 2.5 V into 125 kohm")

# ---- power-up --------------------------------------------------------------
powerup = run("powerup.sp", ".include tagfront.inc", "powerup_standin.spice", drop=".ic")
near(powerup, "modgate_v", 0.2, 0.001, "powerup")
near(powerup, "gates_on", 2, 0, "powerup, two gates overlap")
near(powerup, "rail_err_mv", 20.0, 0.01, "powerup")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
