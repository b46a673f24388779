#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_time.py    wall times of the field bench and of CI
# ----------------------------------------------------------------------------
"""Run CI and record how long it and each field run took.

The field bench prints its own wall times on stderr, which sign-off keeps in
each corner's command.log. With --ci-seconds the run is not repeated and the
logs of the last run in the build folder are read.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
DECK = re.compile(r"^(ramp_coarse|ramp_fine_\d|burst): wall time (\d+) s$")
TOTAL = re.compile(r"^field: wall time (\d+) s$")


class TimeError(Exception):
    pass


def field_times(log):
    """Seconds of each deck and of the whole field run, from one command.log."""
    if not log.is_file():
        raise TimeError(f"{log} is missing")
    decks = {}
    total = None
    for line in log.read_text().splitlines():
        line = line.strip()
        if match := DECK.match(line):
            decks[match.group(1)] = int(match.group(2))
        elif match := TOTAL.match(line):
            total = int(match.group(1))
    if total is None or "ramp_coarse" not in decks or "burst" not in decks:
        raise TimeError(f"{log} holds no complete field run")
    fine = sum(value for key, value in decks.items() if key.startswith("ramp_fine"))
    if fine == 0:
        raise TimeError(f"{log} holds no fine ramp")
    return {"coarse": decks["ramp_coarse"], "fine": fine, "burst": decks["burst"], "total": total}


def table(runs, ci_seconds, commit):
    lines = [
        "Bench run time",
        "==============",
        "",
        f"Wall times of one CI run of commit {commit} on this machine ({os.cpu_count()} cores), written",
        "by ``make bench-time`` (tools/bench_time.py). The field runs share the cores with the",
        "rest of CI, so the times depend on the load.",
        "",
        "The table gives the field bench at each corner, in seconds.",
        "",
        "=========  ===========  =========  =====  =====",
        "Corner     Coarse ramp  Fine ramp  Burst  Total",
        "=========  ===========  =========  =====  =====",
    ]
    for corner in CORNERS:
        run = runs[corner]
        lines.append(f"{corner:<9}  {run['coarse']:>11}  {run['fine']:>9}  {run['burst']:>5}  {run['total']:>5}")
    lines += ["=========  ===========  =========  =====  =====", "",
              f"The whole CI run took {ci_seconds} s ({ci_seconds / 60:.1f} min).", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ci-seconds", type=int, help="wall time of a CI run already made here")
    parser.add_argument("--build", type=Path, default=ROOT / "build/signoff/tagfront/spec/field")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/bench_time.rst")
    args = parser.parse_args()

    seconds = args.ci_seconds
    if seconds is None:
        start = time.monotonic()
        code = subprocess.run(["bash", ".ci/run"], cwd=ROOT).returncode
        seconds = round(time.monotonic() - start)
        if code != 0:
            print(f"bench_time: .ci/run exited with {code} after {seconds} s", file=sys.stderr)
    if seconds <= 0:
        raise TimeError(f"CI time {seconds} s is not positive")

    runs = {corner: field_times(args.build / corner / "command.log") for corner in CORNERS}
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    args.out.write_text(table(runs, seconds, commit))
    print(args.out.read_text())


if __name__ == "__main__":
    try:
        main()
    except TimeError as error:
        print(f"bench_time: {error}", file=sys.stderr)
        sys.exit(1)
