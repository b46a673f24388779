#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measures.py    known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
"""Run each bench deck with a stand-in of known behaviour in place of the circuit.

The decks are used as they are, so the measurement lines under test are the
ones that sign-off runs. Only the include of the circuit is swapped.
"""
import contextlib
import importlib.util
import io
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
SPICEINIT = f"osdi '{KIT}/osdi/psp103.osdi'\nosdi '{KIT}/osdi/r3_cmc.osdi'\nset num_threads=1\n"
HEADER = f".lib {KIT}/models/cornerMOShv.lib mos_tt\n"

from tally import finish, report  # noqa: E402

spec = importlib.util.spec_from_file_location("field", ROOT / "benches/field.py")
field = importlib.util.module_from_spec(spec)
spec.loader.exec_module(field)


def run(deck, swap, standin, params="", drop=None):
    """Figures printed by DECK with the line SWAP replaced by STANDIN, less the lines starting DROP."""
    text = (ROOT / "benches" / deck).read_text()
    if swap not in text:
        raise SystemExit(f"measures: {deck} has no line {swap!r}")
    text = text.replace(swap, "*standin*", 1)
    for prefix in [drop] if isinstance(drop, str) else drop or []:
        text = re.sub(rf"(?m)^{re.escape(prefix)}.*$", "", text)
    body = HEADER + f".include {ROOT / 'tests/cases' / standin}\n" + params
    text = text.replace("*standin*", body, 1)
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


def raised(action, label):
    try:
        action()
    except Exception as error:
        if type(error).__name__ != "BenchError":
            raise
        report(True, label)
        return
    report(False, label + " (nothing raised)")


def absent(figures, name, label):
    report(name not in figures, f"{label}: {name} is not printed ({figures.get(name)})")


# ---- field: ramp deck ------------------------------------------------------
# The stand-in's rail follows the antenna amplitude through lags of 0.1 us and
# 0.5 us and leaves its band where the lagged amplitude is 0.276 V, which is
# an EMF of 0.276 / 0.99923 = 0.27621 V held still. A ramp that decays with
# tau reads it low by (1 - 0.1 / tau)(1 - 0.5 / tau), so 0.26960 V on the
# coarse ramp at 46.00 us and 0.27483 V on the fine one. The rail passes
# 1.15 V at an EMF of 0.24428 V, so the fine ramp starts at 1.22 times that,
# 0.29802 V, 10 us after the trip at 48.47 us, and reaches the point 9.65 us
# later. The antenna is 0.99923 of the EMF across 10 kohm.
RAMP = (".param e_hi=0.6 t_hold=26u tau_coarse=25u v_trip=1.15 top=1.22\n"
        ".param t_rise=1u t_high=3u t_drop=2u t_flat=4u tau_fine=120u t_end=160u\n")
RAMP_PARAMS = [".param e_hi=", ".param t_rise="]
ramp = run("field_ramp.sp", ".include tagfront.inc", "field_ramp_standin.spice", RAMP, drop=RAMP_PARAMS)
for name, expected, tolerance in [
    ("rail_strong", 1.2, 0.001),
    ("t_coarse_us", 46.00, 0.03),
    ("emf_coarse_v", 0.26960, 0.0003),
    ("e_top", 0.29802, 0.0003),
    ("t_ramp_us", 58.47, 0.03),
    ("t_sens_us", 68.12, 0.05),
    ("emf_sens_v", 0.27483, 0.0003),
    ("vant_sens_v", 0.27499, 0.003),
    ("stress_v", 2.5, 0.01),
]:
    near(ramp, name, expected, tolerance, "field ramp")
# Both lags together make 0.6 us, 0.5 % of the fine ramp.
lag = field.ramp_lag(ramp.get("emf_coarse_v", 0), 25e-6, ramp.get("emf_sens_v", 0), 120e-6)
report(abs(lag - 0.6e-6) < 0.03e-6, f"field ramp: lag from the two points = {lag} (expected 6e-07 +/- 3e-08)")

# A fine top below the point makes the rail leave its band before the ramp.
low = run("field_ramp.sp", ".include tagfront.inc", "field_ramp_standin.spice",
          RAMP.replace("top=1.22", "top=0.9"), drop=RAMP_PARAMS)
report(low.get("t_sens_us", 1e9) < low.get("t_ramp_us", 0),
       f"field ramp, top below the point: t_sens_us {low.get('t_sens_us')} before t_ramp_us {low.get('t_ramp_us')}")

# A rail at 1.16 V has its band below the trip, so the coarse point is not
# taken, and a rail that does not come back after the trip gives no fine point.
low_rail = run("field_ramp.sp", ".include tagfront.inc", "field_ramp_standin.spice",
               RAMP + ".param standin_rail=1.16\n", drop=RAMP_PARAMS)
absent(low_rail, "emf_coarse_v", "field ramp, band below the trip")
absent(low_rail, "emf_sens_v", "field ramp, band below the trip")
cut = run("field_ramp.sp", ".include tagfront.inc", "field_ramp_standin.spice",
          RAMP + ".param standin_cut=50u\n", drop=RAMP_PARAMS)
near(cut, "emf_coarse_v", 0.26960, 0.0003, "field ramp, rail lost after the trip")
absent(cut, "t_sens_us", "field ramp, rail lost after the trip")
absent(cut, "emf_sens_v", "field ramp, rail lost after the trip")

dead = run("field_ramp.sp", ".include tagfront.inc", "field_ramp_standin_dead.spice", RAMP, drop=RAMP_PARAMS)
absent(dead, "emf_coarse_v", "field ramp, rail never up")
absent(dead, "t_sens_us", "field ramp, rail never up")
absent(dead, "emf_sens_v", "field ramp, rail never up")

# ---- field: burst deck -----------------------------------------------------
# VRECT passes 1.6 V at 1 + 2 ln(2.5 / 0.9) = 3.043 us, VREF is within 1 %
# at 3 + ln 100 = 7.605 us, BGOKH rises at 9 us, and the rail is within 2 %
# of 1.2 V after 2 us * ln 50 = 7.82 us more. Ripple 2 mV peak to peak. The
# 200 ohm modulator gives 196.1 / |200.1 + j272.6| against 0.9992, so 42.0 %.
# The rail drops 30 mV while MOD is high, plus 1 mV of ripple. After the gap
# it peaks 50 mV high and is back within 24 mV after 2 us * ln(50 / 24) =
# 1.47 us, 2.47 us after the field's edge at 65 us. VBR is 0.1 V over VRECT
# before MOD, and 3.4 V at most while MOD is high, when 0.9 V across 10 kohm
# and a switch part's 94 ohm gives 89.2 uA in each of the two parts.
burst = run("field_burst.sp", ".include tagfront.inc", "field_burst_standin.spice")
for name, expected, tolerance in [
    ("t_settle_us", 15.82, 0.15),
    ("store_us", 2.043, 0.01),
    ("bandgap_us", 4.562, 0.02),
    ("flag_us", 1.395, 0.02),
    ("regulator_us", 7.82, 0.15),
    ("vbr_over_v", 0.1, 0.002),
    ("ripple_mv", 2.0, 0.15),
    ("dip_pct", 42.0, 1.0),
    ("mod_rail_err_mv", 31.0, 0.5),
    ("rail_err_mv", 31.0, 0.5),
    ("bridge_ua", 178.4, 1.0),
    ("gap_ring_pct", 0.0, 0.5),
    ("return_peak_v", 1.251, 0.002),
    ("return_us", 2.47, 0.1),
    ("stress_v", 3.4, 0.01),
]:
    near(burst, name, expected, tolerance, "field burst")

# VBR 0.8 V below VRECT while MOD is high drives about 0.8 V / 10.1 kohm
# back through each part of the switch, so the bridge current is about
# -158 uA.
reverse = run("field_burst.sp", ".include tagfront.inc", "field_burst_standin.spice", ".param standin_lead=-0.9\n")
near(reverse, "bridge_ua", -158.0, 6.0, "field burst, current back into the bridge")

# A rail that is still 0.2 V low at 97 us is not back in the window, so
# neither return figure is printed.
late = run("field_burst.sp", ".include tagfront.inc", "field_burst_standin.spice", ".param standin_return=97u\n")
absent(late, "return_peak_v", "field burst, rail back after the window")
absent(late, "return_us", "field burst, rail back after the window")
near(late, "t_settle_us", 15.82, 0.15, "field burst, rail back after the window")

dead = run("field_burst.sp", ".include tagfront.inc", "field_burst_standin_dead.spice")
absent(dead, "t_settle_us", "field burst, rail never up")
absent(dead, "rail_err_mv", "field burst, rail never up")
absent(dead, "return_us", "field burst, rail never up")
absent(dead, "regulator_us", "field burst, rail never up")
absent(dead, "vbr_over_v", "field burst, rail never up")
absent(dead, "store_us", "field burst, VRECT held at 2.5 V from the start")

# ---- field: modulated strong-field deck ------------------------------------
# The rail is 45 mV high while MOD is high in the first periods and 30 mV low
# in the last three, so the whole window gives 45 mV and the late one 30 mV;
# the swapped case gives 35 mV for both. VRECT is 3.0 V and 0.55 V less while
# MOD is high. Its 3.6 V spike at 20 us lies before MOD and counts only as
# stress, on VBR 0.1 V above it.
STRONG = ".param emf=1.0\n"
for early, late, whole, last in [("45m", "-30m", 45.0, 30.0), ("-20m", "35m", 35.0, 35.0)]:
    strong = run("field_modstrong.sp", ".include tagfront.inc", "field_modstrong_standin.spice",
                 STRONG + f".param standin_early={early} standin_late={late}\n", drop=".param emf=")
    near(strong, "rail_err_mv", whole, 0.3, f"field_modstrong, rail {early} then {late}")
    near(strong, "late_err_mv", last, 0.3, f"field_modstrong, rail {early} then {late}")
near(strong, "vrect_max_v", 3.0, 0.002, "field_modstrong")
near(strong, "vrect_min_v", 2.45, 0.002, "field_modstrong")
near(strong, "stress_v", 3.7, 0.002, "field_modstrong")

# A rail that starts at 28 us is still moving before MOD, so nothing of the
# modulation is printed.
late = run("field_modstrong.sp", ".include tagfront.inc", "field_modstrong_standin.spice",
           STRONG + ".param standin_up=28u\n", drop=".param emf=")
for name in ["rail_err_mv", "late_err_mv", "vrect_max_v", "vrect_min_v"]:
    absent(late, name, "field_modstrong, rail still rising at 30 us")

# ---- field: sequence arithmetic --------------------------------------------
# A lag of 1.5 us makes a ramp that decays with 25 us read 0.3 V as
# 0.3 (1 - 1.5 / 25) = 0.282 V, and one that decays with 120 us as 0.29625 V.
# On a ramp that decays with 120 us, 1.5 us is 1.25 % of the EMF.
lag = field.ramp_lag(0.282, 25e-6, 0.29625, 120e-6)
report(abs(lag - 1.5e-6) < 1e-12, f"ramp_lag from 0.282 V and 0.29625 V = {lag} (expected 1.5e-06)")
report(abs(field.lag_bound_pct(1.5e-6, 120e-6) - 1.25) < 1e-9, "lag bound of 1.5 us on 120 us is 1.25 %")
raised(lambda: field.ramp_lag(0.29625, 25e-6, 0.282, 120e-6), "ramp_lag rejects the points swapped")
raised(lambda: field.ramp_lag(0.282, 120e-6, 0.29625, 25e-6), "ramp_lag rejects the ramps swapped")
raised(lambda: field.ramp_lag(0.0, 25e-6, 0.29625, 120e-6), "ramp_lag rejects a missing point")
raised(lambda: field.lag_bound_pct(-1e-6, 300e-6), "lag bound rejects a negative lag")
raised(lambda: field.figures("stress_v = 1.5\nError: unknown subckt: xdut\n"), "ngspice error is a failure")
raised(lambda: field.figures("doAnalyses: TRAN:  Timestep too small\n"), "time step failure is a failure")
raised(lambda: field.figures("rail_err_mv = 8.2\n", "/tmp/build/rtl/tf_ctrl.vvp: Unable to open input file.\n"),
       "a controller that did not load is a failure")
raised(lambda: field.figures("/tmp/build/rtl/tf_ctrl.vvp: Unable to open input file.\nrail_err_mv = 8.2\n"),
       "a controller that did not load is a failure in the output too")
quiet = field.figures("rail_err_mv = 8.2\n", "Error: measure  t_back  when(WHEN) : out of interval\n")
report(quiet == {"rail_err_mv": 8.2}, f"a measure that found nothing is left to the deck ({quiet})")
parsed = field.figures("t_sens_us = 40.24\nvant_sens_v = 2.1e+00\nnoise line\nx = y\n")
report(parsed == {"t_sens_us": 40.24, "vant_sens_v": 2.1}, f"figures reads only name = number lines ({parsed})")

# The sequence on canned ramp decks: each attempt gets the top raised by
# RAISE, the lag comes from the coarse and the fine point, and a deck that
# misses a figure fails the bench.
GOOD = {"emf_coarse_v": 0.282, "emf_sens_v": 0.29625, "vant_sens_v": 1.84, "t_sens_us": 42.0,
        "t_ramp_us": 40.0, "e_top": 0.33, "stress_v": 3.6}
EARLY = dict(GOOD, t_sens_us=39.0)


def sequence(decks):
    tops = []

    def fake(name, params, label):
        tops.append(params["top"])
        return dict(decks[len(tops) - 1])

    saved = field.simulate
    field.simulate = fake
    try:
        return field.sensitivity(), tops
    finally:
        field.simulate = saved


results, tops = sequence([GOOD])
report(abs(results["sens_lag_us"] - 1.5) < 1e-6 and abs(results["sens_lag_pct"] - 1.25) < 1e-6
       and results["emf_sens_v"] == 0.29625 and results["vant_sens_v"] == 1.84,
       f"sequence gives the fine point and the lag of both points ({results})")
results, tops = sequence([EARLY, GOOD])
report(len(tops) == 2 and abs(tops[1] - field.TOP * field.RAISE) < 1e-12,
       f"sequence raises the top once the rail drops out early ({tops})")
raised(lambda: sequence([EARLY] * field.ATTEMPTS), "sequence fails after three early drop-outs")
raised(lambda: sequence([dict(EARLY, e_top=field.E_HIGH)]), "sequence fails when the top reaches E_HIGH")
for name in ["emf_coarse_v", "emf_sens_v", "t_sens_us", "vant_sens_v", "stress_v"]:
    missing = {key: value for key, value in GOOD.items() if key != name}
    raised(lambda: sequence([missing]), f"sequence fails on a ramp deck with no {name}")
raised(lambda: sequence([dict(GOOD, emf_coarse_v=0.30)]), "sequence fails when the coarse point is above the fine one")

# The strong-field deck runs at the 10 mA field that the antenna side hands
# over, its figures come out with the prefix strong_, and a bench whose
# antenna side never finds that field fails.
def whole_bench(hand_over):
    decks = []

    def fake_simulate(name, params, label):
        decks.append((name, dict(params)))
        if name == "field_burst.sp":
            return {"stress_v": 2.5, "rail_err_mv": 8.0}
        return {"rail_err_mv": 31.0, "late_err_mv": 29.0, "vrect_max_v": 3.1, "vrect_min_v": 2.5,
                "stress_v": 4.9}

    def fake_side(emf, on_strong=None):
        if hand_over:
            on_strong(5.25)
        return {"dip_pct": 42.0, "stress_v": 4.0}

    saved = field.sensitivity, field.simulate, field.antenna.run
    field.sensitivity = lambda: dict(GOOD, emf_sens_v=0.3)
    field.simulate, field.antenna.run = fake_simulate, fake_side
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            field.main()
    finally:
        field.sensitivity, field.simulate, field.antenna.run = saved
    return decks, field.figures(printed.getvalue())


decks, printed = whole_bench(True)
strong = [params for name, params in decks if name == "field_modstrong.sp"]
report(strong == [{"emf": 5.25, "vio": 1.2}], f"the strong-field deck runs once at the handed-over field ({strong})")
report(printed.get("strong_rail_err_mv") == 31.0 and printed.get("strong_vrect_max_v") == 3.1
       and printed.get("side_dip_pct") == 42.0 and printed.get("stress_v") == 4.9,
       f"the strong-field figures carry their prefix and its stress counts ({printed})")
raised(lambda: whole_bench(False), "a bench whose antenna side gives no 10 mA field fails")

# ---- limiter ---------------------------------------------------------------
ANTENNA_CELLS = [".include ../cells/tf_tank", ".include ../cells/tf_rect", ".include ../cells/tf_modulator",
                 ".include ../cells/tf_rblock", ".include ../cells/tf_storage"]
limiter = run("limiter.sp", ".include ../cells/tf_limiter.spice", "limiter_standin.spice", drop=ANTENNA_CELLS)
for name, expected, tolerance in [
    ("onset_v", 2.1, 0.005),
    ("i_2v0_ua", 0.3679, 0.005),
    ("vrect_10ma_v", 2.8247, 0.002),
    ("vbr_10ma_v", 2.825, 0.002),
]:
    near(limiter, name, expected, tolerance, "limiter")

dead = run("limiter.sp", ".include ../cells/tf_limiter.spice", "limiter_standin_dead.spice", drop=ANTENNA_CELLS)
absent(dead, "onset_v", "limiter, never conducts")
absent(dead, "vrect_10ma_v", "limiter, never conducts")
return_only = run("limiter.sp", ".include ../cells/tf_limiter.spice", "limiter_standin.spice",
                  ".param standin_pin=-10\n", drop=ANTENNA_CELLS)
absent(return_only, "vrect_10ma_v", "limiter, shunt current only on its way back to the coil")

# ---- bridge stress at 10 mA: the deeper pin in both orders ----------------
for pins, gate, below in [(".param la_dc=1.0 la_amp=2.0 lb_dc=-0.25", 3.25, 1.0),
                          (".param la_dc=1.4 la_amp=1.0 lb_dc=-0.3", 2.7, 0.3)]:
    strong = run("field_strong.sp", ".include ../cells/tf_limiter.spice", "field_strong_standin.spice",
                 pins + "\n", drop=ANTENNA_CELLS)
    near(strong, "gate_v", gate, 0.01, f"field_strong, {pins}")
    near(strong, "below_v", below, 0.01, f"field_strong, {pins}")
dead = run("field_strong.sp", ".include ../cells/tf_limiter.spice", "limiter_standin_dead.spice", drop=ANTENNA_CELLS)
absent(dead, "gate_v", "field_strong, limiter never at 10 mA")

# ---- antenna side: decks --------------------------------------------------
modulated = run("antenna_mod.sp", ".include antenna.inc", "antenna_standin.spice", ".param emf=1.0\n",
                drop=".param emf=")
for name, expected, tolerance in [
    ("sep_v", 0.1, 0.002),
    ("dip_pct", 42.0, 1.0),
    ("hold_mv", 30.0, 0.5),
    ("bridge_ua", 69.0, 0.3),
    ("vrect_min_v", 1.75, 0.002),
    ("vrect_fall_v", 0.05, 0.002),
]:
    near(modulated, name, expected, tolerance, "antenna modulation")
# The coil kicks at the MOD edges, so the antenna's largest swing is not known
# exactly, only that it reaches the steady amplitude.
report(modulated.get("stress_v", 0) >= 0.999, f"antenna modulation: stress_v = {modulated.get('stress_v')} (at least 0.999)")

# VBR at 1.5 V drives each part of the switch backwards, 0.25 V through
# 10.085 kohm (24.8 uA) while MODH is high and 0.45 V for the first few ns of
# the window.
backwards = run("antenna_mod.sp", ".include antenna.inc", "antenna_standin.spice", ".param emf=1.0 standin_vbr=1.5\n",
                drop=".param emf=")
near(backwards, "bridge_ua", -49.7, 0.3, "antenna modulation, VBR below VRECT")

# The limiter stand-in reaches a 0.5 us mean of 2.76 mA in the first window
# at 4 us, where the envelope is 0.1107, and 10 mA in the window from 16 us,
# where it is 0.625, so the EMF is 0.886 V and 5.0 V.
ramp = run("antenna_ramp.sp", ".include antenna.inc", "limiter_standin.spice")
near(ramp, "emf_1ma_v", 0.8857, 0.002, "antenna ramp")
near(ramp, "emf_10ma_v", 5.0, 0.002, "antenna ramp")
dead = run("antenna_ramp.sp", ".include antenna.inc", "limiter_standin_dead.spice")
absent(dead, "emf_10ma_v", "antenna ramp, limiter never conducts")
return_only = run("antenna_ramp.sp", ".include antenna.inc", "limiter_standin.spice", ".param standin_pin=-10\n")
absent(return_only, "emf_1ma_v", "antenna ramp, shunt current only on its way back to the coil")

# VBR of the limiter stand-in rises by 50 mV/us from 2.0 V.
step = run("antenna_step.sp", ".include antenna.inc", "limiter_standin.spice")
near(step, "step_peak_v", 2.5, 0.002, "antenna step")
near(step, "edge_peak_v", 4.3, 0.002, "antenna step")
# VRECT follows VBR through 1 ohm, so its lowest value from 34 us is 3.7 V
# less 0.4 mV.
near(step, "edge_vrect_min_v", 3.6996, 0.0005, "antenna step")

# ---- antenna side: envelope analysis ---------------------------------------
spec = importlib.util.spec_from_file_location("antenna", ROOT / "benches/antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)


def second_order(time, start, size, damping, frequency=1e6):
    """Step response of known damping from START, with carrier ripple on top."""
    tau = np.clip(time - start, 0, None)
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * omega * tau) * (np.cos(damped * tau)
                                                 + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * tau))
    return size * shape + 0.2 * size * np.sin(2 * math.pi * antenna.CARRIER * time)


# A damping of 0.42 overshoots by exp(-pi 0.42 / sqrt(1 - 0.42^2)) = 23.4 %,
# and each later peak is that share of the one before. A damping of 0.2
# gives 52.7 %. The carrier mean takes 0.9 % off a 1 MHz ringing.
time = np.arange(0, 16e-6, 2e-9)
for damping, share in [(0.42, 0.2336), (0.2, 0.5266)]:
    for size in [1e-3, -1e-3]:
        level = 10e-3 + second_order(time, 10e-6, size, damping)
        mid, mean = antenna.carrier_mean(time, level)
        overshoot, ratio = antenna.ringing(mid, mean, 10e-6, 16e-6)
        report(abs(overshoot - 100 * share) < 1.0 and abs(ratio - share) < 0.02,
               f"ringing, damping {damping}, step {size}: {overshoot:.2f} %, ratio {ratio:.3f} "
               f"(expected {100 * share:.1f} %, {share:.3f})")
# The carrier period is 36.87 samples of 2 ns, so a mean over a whole
# number of samples would leave 0.35 % of the carrier. Over exactly one
# period a 0.5 V carrier on 1.0 V averages to 1.0 V.
mid, mean = antenna.carrier_mean(time, 1.0 + 0.5 * np.sin(2 * math.pi * antenna.CARRIER * time))
report(np.abs(mean - 1.0).max() < 1e-4, f"carrier mean over a fractional period ({np.abs(mean - 1.0).max():.2e} V left)")
report(abs(mid[0] - 0.5 / antenna.CARRIER) < 2e-9, f"carrier mean starts half a period in ({mid[0] * 1e9:.2f} ns)")
raised(lambda: antenna.carrier_mean(time[:2], time[:2]), "carrier mean rejects two samples")
raised(lambda: antenna.carrier_mean(time[:30], time[:30]), "carrier mean rejects a record shorter than a period")
level = 10e-3 + 1e-3 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 0.3e-6))
mid, mean = antenna.carrier_mean(time, level)
result = antenna.ringing(mid, mean, 10e-6, 16e-6)
report(result == (0.0, 0.0), f"ringing of a first-order step is none ({result})")
mid, mean = antenna.carrier_mean(time, np.full(len(time), 10e-3))
raised(lambda: antenna.ringing(mid, mean, 10e-6, 16e-6), "ringing rejects a step that moves nothing")
raised(lambda: antenna.ringing(mid, mean, 0, 16e-6), "ringing rejects a step with no level before it")
report(abs(antenna.window_max(time, 1 - ((time - 0.5e-6) * 1e6) ** 2, 0, 1e-6) - 1) < 1e-6,
       "window_max takes the largest sample in the window")
raised(lambda: antenna.window_max(time, time, 20e-6, 30e-6), "window_max rejects an empty window")
report(abs(antenna.window_min(time, 1 + ((time - 0.5e-6) * 1e6) ** 2, 0, 1e-6) - 1) < 1e-6,
       "window_min takes the smallest sample in the window")
report(abs(antenna.window_min(time, 2 - time * 1e5, 0, 1e-6) - (2 - 1e-6 * 1e5)) < 1e-3,
       "window_min of a falling line is its value at the window's end")
raised(lambda: antenna.window_min(time, time, 20e-6, 30e-6), "window_min rejects an empty window")
with tempfile.TemporaryDirectory() as folder:
    garbled = Path(folder) / "envelope.txt"
    garbled.write_text("time v(vbr)\n0 1\n")
    raised(lambda: antenna.read_envelope(garbled), "envelope file with one column fails")
    raised(lambda: antenna.read_envelope(Path(folder) / "missing.txt"), "missing envelope file fails")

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
# The key starts at 25 us and the last command at 26.9 us, so the bus is read
# at 76.9 us, after a further error that ends at 76.5 us.
testmode = run("testmode.sp", ".include tagfront.inc", "testmode_standin.spice",
               ".param offset=1.5m standin_until=76.5u\n")
near(testmode, "vref_err_mv", 1.5, 0.01, "testmode, read 50 us after the last selection")

# ---- regulator bursts: the worst of each window, in both orders ------------
LDO = (".include ../cells/tf_ldo_ea.spice", [".include ../cells/tf_ldo_pass.spice", ".include ../cells/tf_storage.spice"])
for values, burst_mv, tail_mv in [
    ("burst1=10m tail1=-15m burst2=25m tail2=-30m", 25.0, 30.0),
    ("burst1=-30m tail1=12m burst2=20m tail2=-5m", 30.0, 12.0),
]:
    line = run("ldo_line.sp", LDO[0], "ldo_line_standin.spice", f".param {values}\n", drop=LDO[1])
    near(line, "burst_err_mv", burst_mv, 0.1, f"ldo_line, {values}")
    near(line, "tail_err_mv", tail_mv, 0.1, f"ldo_line, {values}")
    near(line, "err_mv", max(burst_mv, tail_mv), 0.1, f"ldo_line, {values}")
near(line, "vr_max", 2.65, 0.01, "ldo_line, 0.65 V burst above 2.0 V")
near(line, "vr_min", 2.0, 0.01, "ldo_line, troughs at vdd")

dead = run("ldo_line.sp", LDO[0], "ldo_line_standin_open.spice", drop=LDO[1])
absent(dead, "err_mv", "ldo_line, no pass device")

# ---- regulator start-up ----------------------------------------------------
# A rail that settles towards 1.26 V ends outside the band and prints no time.
start = run("ldo_start.sp", LDO[0], "ldo_start_standin.spice", drop=LDO[1])
near(start, "t_us", 3.912, 0.02, "ldo_start, 1 us settling")
near(start, "peak_v", 1.2, 0.001, "ldo_start")
dead = run("ldo_start.sp", LDO[0], "ldo_start_standin.spice", ".param final=1.26\n", drop=LDO[1])
absent(dead, "t_us", "ldo_start, rail settles 60 mV high")
dead = run("ldo_start.sp", LDO[0], "ldo_line_standin_open.spice", drop=LDO[1])
absent(dead, "t_us", "ldo_start, no pass device")

# ---- power-up --------------------------------------------------------------
# Gates 0 and 2 overlap from 15 us to 20 us, one by its NMOS and one by its
# PMOS. The replicas give 0.605 V (NMOS) and 0.641 V (PMOS) at tt. SELH1 is
# 0.4 V above the lower end of gate 1, and 0.75 V in the second run, which
# closes a third gate.
powerup = run("powerup.sp", ".include tagfront.inc", "powerup_standin.spice", drop=".ic")
near(powerup, "modgate_v", 0.2, 0.001, "powerup")
near(powerup, "gates_on", 2, 0, "powerup, two gates overlap")
near(powerup, "rail_err_mv", 20.0, 0.01, "powerup")
near(powerup, "vth_n_v", 0.605, 0.005, "powerup, NMOS replica")
near(powerup, "vth_p_v", 0.641, 0.005, "powerup, PMOS replica")
powerup = run("powerup.sp", ".include tagfront.inc", "powerup_standin.spice", ".param drive1=1.65\n",
              drop=".ic")
near(powerup, "gates_on", 3, 0, "powerup, gate 1 driven 0.75 V")
lost = run("powerup.sp", ".include tagfront.inc", "powerup_standin.spice", ".param standin_preset=0.1\n",
           drop=".ic")
absent(lost, "modgate_v", "powerup, preset lost before the ramp")
near(lost, "rail_err_mv", 20.0, 0.01, "powerup, preset lost before the ramp")

dead = run("powerup.sp", ".include tagfront.inc", "powerup_standin_open.spice", drop=".ic")
absent(dead, "gates_on", "powerup, PMOS drives missing")

# ---- bandgap start: the fast ramp ------------------------------------------
# The fast ramp to 2.0 V passes 1.6 V at 0.8 us. VREF settles 4 us later after
# a 1.25 V peak, and the flag follows 0.5 us after that. The slow ramp of the
# stand-in settles 3 us after 0.8 ms, so the fast ramp is the worse one.
times = ".param fast_settle=4e-6 slow_settle=3e-6 fast_flag=0.5u slow_flag=0.2u fast_peak=1.25 slow_peak=1.23\n"
start = run("bg_start.sp", ".include ../cells/tf_bandgap.spice", "bg_start_standin.spice",
            times, drop=".include ../cells/tf_por.spice")
near(start, "t_us", 4.0, 0.1, "bg_start, fast ramp worse")
near(start, "delay_fast_us", 0.5, 0.05, "bg_start, fast ramp")
near(start, "vref_fast_v", 1.25, 0.02, "bg_start, fast ramp")
dead = run("bg_start.sp", ".include ../cells/tf_bandgap.spice", "bg_start_standin_dead.spice",
           drop=".include ../cells/tf_por.spice")
absent(dead, "t_us", "bg_start, reference never up")
absent(dead, "flag_delay_us", "bg_start, reference never up")
absent(dead, "vref_peak_v", "bg_start, reference never up")
near(dead, "measures_missing", 2, 0, "bg_start, reference never up")

# ---- bandgap line: the excursion in both signs -----------------------------
# VREF moves by 1 % of VRECT, so the 0.65 V sawtooth gives 6.5 mV.
for gain in (0.01, -0.01):
    line = run("bg_line.sp", ".include ../cells/tf_bandgap.spice", "bg_line_standin.spice",
               f".param gain={gain} level=1.2\n")
    near(line, "excursion_mv", 6.5, 0.1, f"bg_line, supply gain {gain}")
    near(line, "low_pp_mv", 3.2, 0.1, f"bg_line, supply gain {gain}")
dead = run("bg_line.sp", ".include ../cells/tf_bandgap.spice", "bg_line_standin.spice",
           ".param gain=0 level=0\n")
absent(dead, "excursion_mv", "bg_line, reference never up")

# ---- bandgap reference: the error in both signs ----------------------------
for level in (1.205, 1.195):
    vref = run("bg_vref.sp", ".include ../cells/tf_bandgap.spice", "bg_vref_standin.spice",
               f".param level={level}\n")
    near(vref, "err_mv", 5.0, 0.01, f"bg_vref, VREF {level}")
    near(vref, "vref_mv", level * 1000, 0.01, f"bg_vref, VREF {level}")
dead = run("bg_vref.sp", ".include ../cells/tf_bandgap.spice", "bg_vref_standin.spice", ".param level=0\n")
absent(dead, "vref_mv", "bg_vref, reference never up")
absent(dead, "err_mv", "bg_vref, reference never up")

# ---- bandgap loop: the phase margin of two known loops ---------------------
# A gain of 1000 with poles at 1 kHz and 1 MHz crosses 0 dB at 786 kHz with
# 51.9 degrees of margin, and with the second pole at 300 kHz at 508 kHz
# with 30.7 degrees.
for pole2, ugf, margin in (("1meg", 786.2, 51.9), ("300k", 508.3, 30.7)):
    loop = run("bg_loop.sp", ".include ../cells/tf_bandgap.spice", "bg_loop_standin.spice",
               f".param gain=1000 pole1=1k pole2={pole2} level=1.2\n")
    near(loop, "pm_deg", margin, 0.5, f"bg_loop, second pole at {pole2}")
    near(loop, "ugf_khz", ugf, 10, f"bg_loop, second pole at {pole2}")
stuck = run("bg_loop.sp", ".include ../cells/tf_bandgap.spice", "bg_loop_standin.spice",
            ".param gain=1000 pole1=1k pole2=1meg level=0.6\n")
absent(stuck, "pm_deg", "bg_loop, reference in its low state")
near(stuck, "measures_missing", 1, 0, "bg_loop, reference in its low state")

# ---- regulator loop: a resonance above the crossover ----------------------
# A gain of 100 with a pole at 10 kHz crosses 0 dB at 1.002 MHz with 90
# degrees of margin. A 20 MHz resonance with a Q of 5 lifts the gain there to
# -12.0 dB on the deck's grid of 40 points a decade, and with a Q of 40 to
# +5.9 dB, a second crossing.
for q, peak in ((5, -12.00), (40, 5.91)):
    loop = run("ldo_loop.sp", ".include ../cells/tf_ldo_ea.spice", "ldo_loop_standin.spice",
               f".param standin_q={q}\n",
               drop=[".include ../cells/tf_ldo_pass.spice", ".include ../cells/tf_storage.spice"])
    near(loop, "hf_peak_db", peak, 0.05, f"ldo_loop, resonance Q {q}")
    near(loop, "pm_deg", 90.0, 0.5, f"ldo_loop, resonance Q {q}")
    near(loop, "ugf_hz", 1.0024e6, 5e3, f"ldo_loop, resonance Q {q}")

# ---- pass device drop: two resistances and a device that never conducts ----
for rpass, drop in ((1000, 220.0), (500, 110.0)):
    figures = run("pass_drop.sp", ".include ../cells/tf_ldo_pass.spice", "pass_drop_standin.spice",
                  f".param rpass={rpass}\n")
    near(figures, "drop_mv", drop, 0.01, f"pass_drop, {rpass} ohm")
dead = run("pass_drop.sp", ".include ../cells/tf_ldo_pass.spice", "pass_drop_standin_open.spice")
absent(dead, "drop_mv", "pass_drop, pass device open")

# ---- error amplifier offset: both signs and a stuck output -----------------
for offset in (0.002, -0.003):
    figures = run("ea_offset.sp", ".include ../cells/tf_ldo_ea.spice", "ea_offset_standin.spice",
                  f".param offset={offset}\n")
    near(figures, "offset_mv", offset * 1000, 0.02, f"ea_offset, offset {offset * 1000:g} mV")
dead = run("ea_offset.sp", ".include ../cells/tf_ldo_ea.spice", "ea_offset_standin_stuck.spice")
absent(dead, "offset_mv", "ea_offset, output stuck at VRECT")


finish()
