#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# antenna.py    antenna side at 2 E_s and in the 10 mA field
# ----------------------------------------------------------------------------
"""Antenna side alone at twice the sensitivity EMF and in the 10 mA field.

The decks run the tank, bridge, limiter, blocking switch, storage and
modulator with the rail side as a load: modulation at twice the sensitivity
EMF, a ramp to the fields of 1 mA and 10 mA of shunt current, a field step
to the 10 mA field and envelope steps at both fields. field.py calls run()
once its ramp deck has found the sensitivity EMF of the corner.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import BenchError, need  # noqa: E402

# ---- plan ------------------------------------------------------------------
CARRIER     = 13.56e6
FIELD_STEP  = (1e-6, 10e-6)                      # s, field step window
ENVELOPE    = [(10e-6, 15.9e-6), (16e-6, 21.9e-6), (22e-6, 27.9e-6), (28e-6, 33.9e-6)]
SETTLED     = 1e-6                               # s, averaged for start and end levels
FLOOR       = 0.02                               # peaks below this share of the step are not ringing


# ---- measurements ----------------------------------------------------------
def read_envelope(path):
    """Time, VBR, VRECT and shunt current from the step deck's wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"envelope file {path}: {error}")
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 100:
        raise BenchError(f"envelope file {path} holds no usable waveform")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def carrier_mean(time, value, period=1 / CARRIER):
    """Mean over exactly one carrier period, centred on each sample.

    The running integral is interpolated at both ends of the period, so a
    period that is no whole number of samples leaves no carrier ripple.
    """
    if len(time) < 3:
        raise BenchError("too few samples for a carrier mean")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if period < 2 * step or period >= time[-1] - time[0]:
        raise BenchError(f"carrier period of {period / step:.3g} samples")
    integral = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    mid = time[(time >= time[0] + period / 2) & (time <= time[-1] - period / 2)]
    mean = (np.interp(mid + period / 2, time, integral) - np.interp(mid - period / 2, time, integral)) / period
    return mid, mean


def window_max(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not chosen.any():
        raise BenchError(f"no samples from {start} to {stop}")
    return float(value[chosen].max())


def window_min(time, value, start, stop):
    return -window_max(time, -np.asarray(value), start, stop)


def ringing(time, value, start, stop):
    """Overshoot in percent of the step, and the second peak over the first.

    The start and end levels are the means over SETTLED before the step and
    before STOP. The first peak is the largest excursion past the end level
    in the direction of the step, the second the largest excursion the
    other way after it. Peaks below FLOOR of the step count as none.
    """
    before = (time >= start - SETTLED) & (time < start)
    after = (time >= stop - SETTLED) & (time < stop)
    if not before.any() or not after.any():
        raise BenchError(f"no settled samples around the step from {start} to {stop}")
    initial = value[before].mean()
    final = value[after].mean()
    size = final - initial
    if abs(size) < 1e-3 * max(abs(initial), abs(final)):
        raise BenchError(f"step from {start} s moves the level from {initial:.4g} to {final:.4g} only")
    chosen = (time >= start) & (time < stop)
    excess = (value[chosen] - final) / size
    first = int(np.argmax(excess))
    overshoot = max(0.0, float(excess[first]))
    if overshoot < FLOOR:
        return 0.0, 0.0
    undershoot = max(0.0, -float(excess[first:].min()))
    if undershoot < FLOOR:
        undershoot = 0.0
    return overshoot * 100, undershoot / overshoot


# ---- decks -----------------------------------------------------------------
def simulate(name, params, label):
    folder = spicerun.folder_for(label)
    circuit = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"
    text = spicerun.fill(name, ".include antenna.inc", circuit, params)
    return spicerun.run(text, folder, label), folder


# ---- sequence --------------------------------------------------------------
def envelope_figures(folder, results, with_step):
    time, vbr, vrect, shunt = read_envelope(folder / "envelope.txt")
    if with_step:
        results["step_vrect_v"] = window_max(time, vrect, *FIELD_STEP)
    mid, shunt_mean = carrier_mean(time, shunt)
    for start, stop in ENVELOPE:
        overshoot, ratio = ringing(mid, shunt_mean, start, stop)
        results["overshoot_pct"] = max(results.get("overshoot_pct", 0.0), overshoot)
        results["ring_ratio"] = max(results.get("ring_ratio", 0.0), ratio)


def run(emf, on_strong=None):
    """Figures of the antenna side with the field at EMF, twice the sensitivity EMF.

    ON_STRONG, when given, is called with the 10 mA field as soon as the ramp
    deck has found it, so that a whole-circuit deck can start in that field.
    """
    results = {}
    modulated, _ = simulate("antenna_mod.sp", {"emf": emf}, "side_mod")
    for name in ["sep_v", "dip_pct", "hold_mv", "bridge_ua", "vrect_min_v", "vrect_fall_v"]:
        results[name] = need(modulated, name, "modulation deck")
    stress = need(modulated, "stress_v", "modulation deck")

    ramp, _ = simulate("antenna_ramp.sp", {}, "side_ramp")
    strong = need(ramp, "emf_10ma_v", "ramp deck")
    onset = need(ramp, "emf_1ma_v", "ramp deck")
    results["emf_10ma_v"] = strong
    if on_strong is not None:
        on_strong(strong)

    # Supply and stress rows read instantaneous peaks, not carrier means.
    top, folder = simulate("antenna_step.sp", {"emf": strong}, "side_step_10ma")
    for name in ["step_peak_v", "edge_peak_v", "edge_vrect_min_v"]:
        results[name] = need(top, name, "step deck")
    stress = max(stress, need(top, "stress_v", "step deck"))
    envelope_figures(folder, results, True)

    _, folder = simulate("antenna_step.sp", {"emf": onset}, "side_step_1ma")
    envelope_figures(folder, results, False)

    results["stress_v"] = stress
    return results
