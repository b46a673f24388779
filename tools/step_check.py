#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_check.py    chosen time steps against the 10 ns reference
# ----------------------------------------------------------------------------
"""Run each long transient bench at every corner twice, once at the reference
step and window and once as the deck stands, and compare the figures.

The reference runs set the deck's own parameters back to 10 ns and the
original window with --at. Every figure must be within 0.1 mV of its
reference, and a missing figure or a failed run fails the check.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMIT_MV = 0.1

# ---- benches ---------------------------------------------------------------
# bg_vref runs from the bandgap's own configuration, whose row takes the
# corner supply and needs no mismatch samples.
BENCHES = [
    {"name": "rail", "config": "signoff/tagfront.toml", "supplies": [1.6, 3.5],
     "figures": ["err_mv", "pad_drop_mv"], "reference": {"tmax": "1e-08", "tload": "4e-05"}},
    {"name": "testmode", "config": "signoff/tagfront.toml", "supplies": [2.5, 3.5],
     "figures": ["vref_err_mv", "pad_drop_mv"], "reference": {"tmax": "1e-08", "tkey": "3.5e-05"}},
    {"name": "bg_vref", "config": "signoff/tf_bandgap.toml", "supplies": [None],
     "figures": ["err_mv", "vref_mv"], "reference": {"tmax": "1e-08", "tread": "4e-05"}},
]

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class StepError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            found[match.group(1)] = float(match.group(2))
    return found


def compare(reference, chosen, names, limit=LIMIT_MV):
    """(name, reference, chosen, difference, met) for each figure. A figure
    missing from either run raises, so that it never reads as met."""
    rows = []
    for name in names:
        for label, values in (("reference", reference), ("chosen", chosen)):
            if name not in values:
                raise StepError(f"{name} is missing from the {label} run")
        # Rounded, so that the decimal limit is not missed by a binary remainder.
        difference = round(chosen[name] - reference[name], 9)
        rows.append((name, reference[name], chosen[name], difference, abs(difference) <= limit))
    return rows


# ---- runs ------------------------------------------------------------------
def simulate(bench, corner, supply, params, folder):
    """Figures and CPU seconds of one signoff sim run at one corner and supply."""
    command = ["signoff", "sim", bench["config"], bench["name"], "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    if supply is not None:
        command += ["--at", f"vdd={supply}"]
    for key, value in params.items():
        command += ["--at", f"{key}={value}"]
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{folder.name}.out"
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    logs = sorted((folder / "spec" / bench["name"]).glob("*/run.log"))
    # signoff sim also exits with 1 when a row is missed, and the run's
    # figures then still stand, but not when a run gave no value.
    voided = process.returncode == 1 and (not logs or "not measured" in log.read_text())
    if process.returncode not in (0, 1) or voided:
        raise StepError(f"{' '.join(command)} exited with {process.returncode}, "
                        f"see {log}")
    if len(logs) != 1:
        raise StepError(f"{folder} holds {len(logs)} run logs, not one")
    return figures(logs[0].read_text()), seconds


def check(bench, corner, supply, build, trial):
    tag = f"{bench['name']}_{corner}" + (f"_{supply}" if supply is not None else "")
    result = {"bench": bench["name"], "corner": corner, "supply": supply}
    try:
        reference, result["reference_s"] = simulate(bench, corner, supply, bench["reference"],
                                                    build / f"{tag}_reference")
        chosen, result["chosen_s"] = simulate(bench, corner, supply, trial, build / f"{tag}_chosen")
        result["rows"] = compare(reference, chosen, bench["figures"])
    except StepError as error:
        result["error"] = str(error)
    return result


# ---- record ----------------------------------------------------------------
def table(results, commit, settings):
    width = [9, 8, 6, 12, 12, 12, 10, 11, 8, 5]
    head = ["Bench", "Corner", "Supply", "Figure", "Reference", "Chosen", "Difference",
            "Reference", "Chosen", "Met"]
    rule = "  ".join("=" * w for w in width)
    lines = [
        "Time step check",
        "===============",
        "",
        f"Written by ``make step-check`` (tools/step_check.py) at commit {commit}. Each bench",
        "was run with signoff sim at each corner and supply, with no mismatch samples, once",
        "at the reference step of 10 ns and the reference window, and once as its deck",
        f"stands. A figure is met when it lies within {LIMIT_MV} mV of its reference.",
        "",
        "The settings of each run are the following.",
        "",
    ]
    for name, reference, chosen in settings:
        lines.append(f"- {name}: reference {reference}, chosen {chosen}")
    lines += [
        "",
        "The table gives the figures in mV and the CPU seconds of each run.",
        "",
        rule,
        "  ".join(h.ljust(w) for h, w in zip(head, width)).rstrip(),
        "  ".join(("(s)" if i in (7, 8) else "").ljust(w) for i, w in enumerate(width)).rstrip(),
        rule,
    ]
    for result in results:
        supply = "corner" if result["supply"] is None else f"{result['supply']:g}"
        if "error" in result:
            cells = [result["bench"], result["corner"], supply, "-", "-", "-", "-", "-", "-", "no"]
            lines.append("  ".join(c.ljust(w) for c, w in zip(cells, width)).rstrip())
            continue
        for name, reference, chosen, difference, met in result["rows"]:
            cells = [result["bench"], result["corner"], supply, name, f"{reference:.4f}",
                     f"{chosen:.4f}", f"{difference:+.4f}", f"{result['reference_s']:.1f}",
                     f"{result['chosen_s']:.1f}", "yes" if met else "no"]
            lines.append("  ".join(c.ljust(w) for c, w in zip(cells, width)).rstrip())
    lines += [rule, ""]
    failures = [f"{r['bench']} {r['corner']} {r['supply']}: {r['error']}" for r in results if "error" in r]
    if failures:
        lines += ["The following runs gave no comparison.", ""]
        lines += [f"- {failure}" for failure in failures]
        lines.append("")
    return "\n".join(lines)


def verdict(results):
    """True when every run compared and every figure was met."""
    return all("error" not in r and all(row[4] for row in r["rows"]) for r in results)


def chosen_settings(bench):
    """The deck's own values of the parameters that the reference resets."""
    text = (ROOT / "benches" / f"{bench['name']}.sp").read_text()
    values = {}
    for key in bench["reference"]:
        match = re.search(rf"(?m)^\.param\b.*\b{key}=(\S+)", text)
        if not match:
            raise StepError(f"benches/{bench['name']}.sp has no parameter {key}")
        values[key] = match.group(1)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--try", dest="trial", action="append", default=[], metavar="NAME=VALUE",
                        help="run the chosen side with this parameter in place of the deck's")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=ROOT / "build/step_check")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/step_check.rst")
    args = parser.parse_args()

    benches = [b for b in BENCHES if not args.bench or b["name"] in args.bench]
    corners = args.corner or CORNERS
    trial = dict(item.split("=", 1) for item in args.trial)
    jobs = []
    settings = []
    for bench in benches:
        params = {key: trial[key] for key in bench["reference"] if key in trial}
        settings.append((bench["name"], ", ".join(f"{k}={v}" for k, v in bench["reference"].items()),
                         ", ".join(f"{k}={v}" for k, v in {**chosen_settings(bench), **params}.items())))
        for corner in corners:
            for supply in bench["supplies"]:
                jobs.append((bench, corner, supply, params))

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: check(job[0], job[1], job[2], args.build, job[3]), jobs))
    text = table(results, commit, settings)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    print(f"step_check: {len(jobs)} comparisons in {time.monotonic() - start:.0f} s")
    if not verdict(results):
        print("step_check: FAIL", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except StepError as error:
        print(f"step_check: {error}", file=sys.stderr)
        sys.exit(1)
