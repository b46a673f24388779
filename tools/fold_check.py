#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fold_check.py    folded against Magic's netlist of the drawn core
# ----------------------------------------------------------------------------
"""Run benches on Magic's extraction and on the folded netlist, and compare.

Each bench runs at one corner with no mismatch, once with every drawn cell
as signoff extracts it and once as tools/fold.py folds it. A figure in
millivolts must agree within an absolute bound, others within a share.
"""
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tagfront.toml"

# bench, figure, allowed difference, kind of bound
CHECKS = [
    ("rail",     "err_mv",       0.1,  "abs"),
    ("bg_line",  "excursion_mv", 0.05, "rel"),
    ("ldo_line", "err_mv",       0.05, "rel"),
]
NETLISTS = ["extracted", "folded"]
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class CheckError(Exception):
    pass


def figures(text, bench):
    """Each printed case of one bench as {where: {figure: value}}."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench or "mismatch" in match.group(3):
            continue
        where = (match.group(2) + match.group(3)).strip()
        values = {}
        for item in match.group(4).split(", "):
            name, _, number = item.partition("=")
            try:
                values[name.strip()] = float(number)
            except ValueError:
                continue
        found[where] = values
    return found


def compare(reference, folded, figure, bound, kind):
    """Rows of (where, reference, folded, difference, met) for one figure."""
    if not reference or set(reference) != set(folded):
        raise CheckError(f"cases differ: {sorted(reference)} against {sorted(folded)}")
    rows = []
    for where in sorted(reference):
        if figure not in reference[where] or figure not in folded[where]:
            raise CheckError(f"{figure} missing at {where}")
        a, b = reference[where][figure], folded[where][figure]
        difference = b - a
        if kind == "abs":
            met = abs(difference) <= bound
        else:
            if a == 0:
                raise CheckError(f"{figure} is zero on Magic's netlist at {where}")
            met = abs(difference) <= bound * abs(a)
        rows.append((where, a, b, difference, met))
    return rows


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(bench, corner, netlist):
    """Printed output and CPU seconds of one bench on one netlist."""
    start = child_seconds()
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                             "-D", f"fold={netlist}"], cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 on a missed row too, which this check does not judge.
    # A run that printed no figure fails in compare().
    if result.returncode not in (0, 1):
        raise CheckError(f"{bench} on {netlist}: signoff sim exited {result.returncode}\n{result.stderr}")
    return result.stdout, child_seconds() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/fold_check.rst")
    args = parser.parse_args()

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines = ["Folded netlist check", "====================", "",
             f"Benches at {args.corner} with no mismatch, on commit {commit}, each run once with the drawn",
             "cells as Magic extracts them and once folded by tools/fold.py. Written by",
             "``make fold-check`` (tools/fold_check.py). Figures are from the extracted layout.", "",
             "The table gives each figure, the bound it must meet and the CPU time of each run.", "",
             "=========  ==============  ============  =========  =========  ==========  ========  ========  ====",
             "Bench      Figure          Case          Magic      Folded     Difference  Magic s   Folded s  Met",
             "=========  ==============  ============  =========  =========  ==========  ========  ========  ===="]
    failures = 0
    for bench, figure, bound, kind in CHECKS:
        seconds, found = {}, {}
        for netlist in NETLISTS:
            text, seconds[netlist] = run(bench, args.corner, netlist)
            found[netlist] = figures(text, bench)
        for where, a, b, difference, met in compare(found["extracted"], found["folded"], figure, bound, kind):
            failures += not met
            lines.append(f"{bench:<9}  {figure:<14}  {where:<12}  {a:>9.4g}  {b:>9.4g}  {difference:>+10.4f}"
                         f"  {seconds['extracted']:>8.0f}  {seconds['folded']:>8.0f}  {'yes' if met else 'no':<4}")
    lines += ["=========  ==============  ============  =========  =========  ==========  ========  ========  ====",
              "", "The bounds are 0.1 mV on the rail's error and 5 % on the other two figures. CPU seconds",
              "cover every case of a bench on one netlist.", ""]
    args.out.write_text("\n".join(lines))
    print(args.out.read_text())
    if failures:
        raise CheckError(f"{failures} figures differ by more than their bound")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, OSError) as error:
        print(f"fold_check: {error}", file=sys.stderr)
        sys.exit(1)
