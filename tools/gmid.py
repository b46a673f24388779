#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py    gm/ID tables of the SG13G2 MOS devices
# ----------------------------------------------------------------------------
"""Sweep each device in ngspice and write gm/ID tables, one CSV per device and corner.

Usage: gmid.py OUTDIR [--plot PNG]
"""
import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# ---- sweep plan ------------------------------------------------------------
DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "lengths": [0.6, 1.0, 2.0, 4.0], "vds": 0.6, "corner": "cornerMOShv.lib"},
    "sg13_hv_pmos": {"polarity": -1, "lengths": [0.5, 1.0, 2.0, 4.0], "vds": 0.6, "corner": "cornerMOShv.lib"},
    "sg13_lv_nmos": {"polarity": 1, "lengths": [0.13, 0.5, 1.0, 2.0], "vds": 0.6, "corner": "cornerMOSlv.lib"},
    "sg13_lv_pmos": {"polarity": -1, "lengths": [0.13, 0.5, 1.0, 2.0], "vds": 0.6, "corner": "cornerMOSlv.lib"},
}
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -20), "ff_hot": ("mos_ff", 85)}
WIDTH_UM = 10.0
VGS_MAX = 1.8
VGS_STEP = 0.01
DVDS = 0.01

SPICEINIT = "\n".join([
    f"osdi '{KIT}/osdi/psp103.osdi'",
    f"osdi '{KIT}/osdi/r3_cmc.osdi'",
    "set num_threads=1",
]) + "\n"


def deck(device, corner, length):
    info = DEVICES[device]
    section, temp = CORNERS[corner]
    sign = info["polarity"]
    return f"""gm/ID sweep {device} L={length}u {corner}
.lib {KIT}/models/{info['corner']} {section}
.temp {temp}
vd d 0 {sign * info['vds']}
vdd dd 0 {sign * (info['vds'] + DVDS)}
vg g 0 0
x1 d g 0 0 {device} w={WIDTH_UM}u l={length}u
x2 dd g 0 0 {device} w={WIDTH_UM}u l={length}u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}
let id1 = abs(i(vd))
let id2 = abs(i(vdd))
wrdata sweep.txt id1 id2
.endc
.end
"""


def run(device, corner, length, work):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "sweep.sp").write_text(deck(device, corner, length))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    table = work / "sweep.txt"
    if result.returncode != 0 or not table.exists():
        sys.exit(f"gmid: ngspice failed for {device} {corner} L={length}u:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for line in table.read_text().splitlines()[1:]:
        values = [float(word) for word in line.split()]
        rows.append((abs(values[0]), values[1], values[2]))
    return rows


def table(rows, length):
    """gm by central difference of ID over VGS, gds from the VDS step."""
    out = []
    for index in range(1, len(rows) - 1):
        vgs, current, current_up = rows[index]
        gm = (rows[index + 1][1] - rows[index - 1][1]) / (rows[index + 1][0] - rows[index - 1][0])
        if current <= 1e-13 or gm <= 0:
            continue
        gds = max((current_up - current) / DVDS, 1e-15)
        out.append({
            "l_um": length,
            "vgs_v": round(vgs, 4),
            "id_a": current,
            "id_per_w_a_um": current / WIDTH_UM,
            "gm_id": gm / current,
            "gm_gds": gm / gds,
        })
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    parser.add_argument("--plot")
    args = parser.parse_args()
    outdir = Path(args.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    tables = {}
    for device in DEVICES:
        for corner in CORNERS:
            rows = []
            for length in DEVICES[device]["lengths"]:
                rows += table(run(device, corner, length, outdir / "work" / f"{device}_{corner}_{length}"), length)
            if not rows:
                sys.exit(f"gmid: no rows for {device} {corner}")
            path = outdir / f"{device}_{corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            tables[device, corner] = rows
            print(f"gmid: wrote {path} ({len(rows)} rows)")
    if args.plot:
        plot(tables, Path(args.plot))


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for axis, device in zip(axes, ["sg13_hv_nmos", "sg13_hv_pmos"]):
        for corner, style in styles.items():
            for length, colour in zip(DEVICES[device]["lengths"], ["C0", "C1", "C2", "C3"]):
                rows = [row for row in tables[device, corner] if row["l_um"] == length and row["gm_id"] < 40]
                axis.semilogy([row["gm_id"] for row in rows], [row["id_per_w_a_um"] for row in rows], style, color=colour,
                              label=f"L {length} um" if corner == "tt" else None, linewidth=1)
        axis.set_title(f"{device} (tt solid, ss_cold dashed, ff_hot dotted)", fontsize=7)
        axis.set_xlabel("gm/ID (1/V)", fontsize=8)
        axis.set_ylabel("ID/W (A/um), |VDS| 0.6 V", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6)
        axis.tick_params(labelsize=7)
    figure.text(0.01, 0.01, "made by tools/gmid.py (make gmid) from ngspice sweeps", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    print(f"gmid: wrote {path}")


if __name__ == "__main__":
    main()
