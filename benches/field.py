#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# field.py    whole front end in the reader field
# ----------------------------------------------------------------------------
"""Sensitivity ramps in one deck, then the field burst and the antenna side.

Every deck runs one transient, because a second analysis in one ngspice
session restarts the co-simulated controller. Once the ramp deck has given
the sensitivity EMF, the burst and the antenna-side decks (antenna.py) run
side by side at twice that EMF, and the whole circuit is modulated in the
10 mA field as soon as the antenna side has found it. Run by sign-off as a
command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import antenna  # noqa: E402
from spicerun import KIT, ROOT, BenchError, figures, need  # noqa: E402,F401
import spicerun  # noqa: E402

SIM_ARGS = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"')

# ---- ramp plan -------------------------------------------------------------
E_HIGH      = 0.6      # V, EMF at which every corner regulates
HOLD        = 26e-6    # s, hold at E_HIGH while the rail starts
COARSE_TAU  = 25e-6    # s, decay time of the coarse ramp
FINE_TAU    = 120e-6   # s, decay time of the fine ramp
TOP         = 1.22     # fine ramp starts this far above the EMF at the trip
RAISE       = 1.15     # top raised by this when the rail drops out early
ATTEMPTS    = 3
RISE        = 1e-6     # s, back to E_HIGH after the trip
HIGH        = 3e-6     # s, at E_HIGH while the rail recovers
DROP        = 2e-6     # s, fall from E_HIGH to the top of the fine ramp
FLAT        = 4e-6     # s, hold at the top before the fine ramp
COARSE_END  = 0.25     # coarse ramp runs down to this share of E_HIGH at most
FINE_END    = 0.5      # fine ramp runs down to this share of its top at most

# ---- measurements ----------------------------------------------------------
def ramp_lag(coarse_emf, coarse_tau, fine_emf, fine_tau):
    """Lag of the rail behind the field, from the points found on two ramps.

    On a ramp E0 exp(-t / tau) a lag L makes the point read low by L / tau to
    first order, so E = E_s (1 - L / tau) on each ramp, and two ramps give L.
    """
    if min(coarse_emf, coarse_tau, fine_emf, fine_tau) <= 0 or fine_tau <= coarse_tau:
        raise BenchError(f"ramps {coarse_emf} V over {coarse_tau} s and {fine_emf} V over {fine_tau} s")
    if fine_emf <= coarse_emf:
        raise BenchError(f"the slower ramp found {fine_emf} V, not above the faster ramp's {coarse_emf} V")
    return (fine_emf - coarse_emf) / (fine_emf / coarse_tau - coarse_emf / fine_tau)


def lag_bound_pct(lag, tau_ramp):
    """Error of the sensitivity EMF from the lag, on a ramp of constant relative rate."""
    if lag <= 0 or tau_ramp <= 0:
        raise BenchError(f"lag {lag} or ramp time constant {tau_ramp} not positive")
    return lag / tau_ramp * 100


# ---- decks -----------------------------------------------------------------
def circuit(folder):
    """Include lines of the corner, the leaf cells, the kit cells and the top."""
    cosim = (ROOT / "rtl/tf_ctrl_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    controllers = SIM_ARGS.findall(cosim)
    if not controllers:
        raise BenchError("the controller wrapper names no compiled controller")
    for controller in controllers:
        # ngspice only logs a controller it cannot open, runs on without it
        # and sometimes hangs, so a missing one stops the bench here.
        if not Path(controller).is_file():
            raise BenchError(f"compiled controller {controller} is missing (make rtl)")
    top = (ROOT / "cells/tagfront.spice").read_text()
    if ".include ../rtl/tf_ctrl_cosim.spice" not in top:
        raise BenchError("cells/tagfront.spice no longer includes the controller wrapper")
    top = top.replace(".include ../rtl/tf_ctrl_cosim.spice", cosim)
    (folder / "tagfront_top.spice").write_text(top)
    return "\n".join([
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {KIT / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        f".include {folder / 'tagfront_top.spice'}",
    ])


def simulate(name, params, label):
    folder = spicerun.folder_for(label)
    text = spicerun.fill(name, ".include tagfront.inc", circuit(folder), params)
    return spicerun.run(text, folder, label)


# ---- sequence --------------------------------------------------------------
def sensitivity():
    """Sensitivity EMF and antenna peak from a coarse and a fine falling ramp in one deck."""
    top = TOP
    t_end = (HOLD + COARSE_TAU * math.log(1 / COARSE_END) + RISE + HIGH + DROP + FLAT
             + FINE_TAU * math.log(1 / FINE_END))
    for attempt in range(1, ATTEMPTS + 1):
        ramp = simulate("field_ramp.sp", {
            "e_hi": E_HIGH, "t_hold": HOLD, "tau_coarse": COARSE_TAU, "top": top,
            "t_rise": RISE, "t_high": HIGH, "t_drop": DROP, "t_flat": FLAT,
            "tau_fine": FINE_TAU, "t_end": t_end,
        }, f"ramp_{attempt}")
        coarse_emf = need(ramp, "emf_coarse_v", "ramp deck")
        if need(ramp, "t_sens_us", "ramp deck") > need(ramp, "t_ramp_us", "ramp deck"):
            break
        if need(ramp, "e_top", "ramp deck") >= E_HIGH:
            raise BenchError(f"rail leaves regulation at the top of the fine ramp, {ramp['e_top']:.4g} V")
        top *= RAISE
    else:
        raise BenchError(f"fine ramp started below the sensitivity point {ATTEMPTS} times")

    fine_emf = need(ramp, "emf_sens_v", "ramp deck")
    lag = ramp_lag(coarse_emf, COARSE_TAU, fine_emf, FINE_TAU)
    return {
        "emf_sens_v": fine_emf,
        "vant_sens_v": need(ramp, "vant_sens_v", "ramp deck"),
        "sens_lag_us": lag * 1e6,
        "sens_lag_pct": lag_bound_pct(lag, FINE_TAU),
        "stress_v": need(ramp, "stress_v", "ramp deck"),
    }


def main():
    start = time.monotonic()
    results = sensitivity()
    emf = 2 * results["emf_sens_v"]
    vio = float(os.environ.get("SIGNOFF_VIO", "1.2"))
    strong_runs = []
    with ThreadPoolExecutor(max_workers=3) as pool:
        # The modulated whole circuit in the 10 mA field starts once the
        # antenna-side ramp deck has found that field.
        def start_strong(strong_emf):
            strong_runs.append(pool.submit(simulate, "field_modstrong.sp", {
                "emf": strong_emf, "vio": vio}, "modstrong"))

        burst_run = pool.submit(simulate, "field_burst.sp", {"emf": emf, "vio": vio}, "burst")
        side_run = pool.submit(antenna.run, emf, start_strong)
        burst = burst_run.result()
        side = side_run.result()
        if not strong_runs:
            raise BenchError("the antenna side gave no 10 mA field, so the modulated strong-field deck never ran")
        strong = strong_runs[0].result()

    # A figure that the burst could not measure stays missing, so its row fails.
    for name in ["t_settle_us", "store_us", "bandgap_us", "flag_us", "regulator_us",
                 "rail_err_mv", "mod_rail_err_mv", "ripple_mv", "dip_pct", "vbr_over_v",
                 "bridge_ua", "gap_ring_pct", "return_peak_v", "return_us"]:
        if name in burst:
            results[name] = burst[name]
    for name in ["rail_err_mv", "late_err_mv", "vrect_max_v", "vrect_min_v"]:
        if name in strong:
            results[f"strong_{name}"] = strong[name]
    results["stress_v"] = max(results["stress_v"], need(burst, "stress_v", "burst"),
                              need(side, "stress_v", "antenna side"),
                              need(strong, "stress_v", "modulated strong-field deck"))
    for name, value in side.items():
        if name != "stress_v":
            results[f"side_{name}"] = value
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"field: wall time {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"field: {error}", file=sys.stderr)
        sys.exit(1)
