#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_time.py    CPU time of each bench and of CI
# ----------------------------------------------------------------------------
"""Run CI once and record its wall and CPU time, bench by bench.

Every ngspice run of CI goes through a small stand-in on PATH that runs the
real ngspice and appends the run's CPU seconds and folder to a log; the
folder names the configuration and the bench. The field bench also prints
the wall time of each of its decks, which sign-off keeps in each corner's
command.log.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
DECK = re.compile(r"^(\w+): wall time (\d+) s$")
RUN = re.compile(r"^(\d+(?:\.\d+)?) (\S.*)$")
PLACE = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)(?:/|$)")

STAND_IN = """#!{python}
import os, resource, signal, subprocess, sys
child = subprocess.Popen([{real!r}] + sys.argv[1:])
for number in (signal.SIGTERM, signal.SIGINT):
    signal.signal(number, lambda signum, frame: child.send_signal(signum))
code = child.wait()
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
with open({log!r}, "a") as log:
    log.write(f"{{usage.ru_utime + usage.ru_stime:.2f}} {{os.getcwd()}}\\n")
sys.exit(code)
"""


class TimeError(Exception):
    pass


def field_times(log):
    """Seconds of each deck and of the whole field run, from one command.log."""
    if not log.is_file():
        raise TimeError(f"{log} is missing")
    decks, total = {}, None
    for line in log.read_text().splitlines():
        match = DECK.match(line.strip())
        if not match:
            continue
        if match.group(1) == "field":
            total = int(match.group(2))
        else:
            decks[match.group(1)] = decks.get(match.group(1), 0) + int(match.group(2))
    if total is None or "burst" not in decks:
        raise TimeError(f"{log} holds no complete field run")
    if not any(name.startswith("ramp") for name in decks):
        raise TimeError(f"{log} holds no ramp deck")
    if not any(name.startswith("side_") for name in decks):
        raise TimeError(f"{log} holds no antenna-side deck")
    if "modstrong" not in decks:
        raise TimeError(f"{log} holds no strong-field deck")
    ramps = sum(value for name, value in decks.items() if name.startswith("ramp"))
    side = sum(value for name, value in decks.items() if name.startswith("side_"))
    return {"ramps": ramps, "burst": decks["burst"], "side": side, "strong": decks["modstrong"],
            "total": total}


def bench_seconds(text):
    """CPU seconds and run count of every configuration and bench, from the stand-in's log."""
    seconds, runs = defaultdict(float), defaultdict(int)
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RUN.match(line.strip())
        if not match:
            raise TimeError(f"unreadable line in the run log: {line}")
        place = PLACE.search(match.group(2))
        key = (place.group(1), place.group(2)) if place else ("other", "faults and hand runs")
        seconds[key] += float(match.group(1))
        runs[key] += 1
    if not seconds:
        raise TimeError("the run log holds no ngspice run")
    return dict(seconds), dict(runs)


def table(commit, wall, cpu, seconds, runs, fields):
    lines = [
        "Bench run time",
        "==============",
        "",
        f"One CI run (``bash .ci/run``) of commit {commit} on this machine ({os.cpu_count()} cores),",
        "recorded by ``make bench-time`` (tools/bench_time.py). The drawn cells are simulated",
        "extracted. CPU times are the sum over every ngspice run of a bench, at every corner and",
        "sample; the runs share the cores, so they depend on the load.",
        "",
        "The table gives the CPU time of each bench, most expensive first.",
        "",
        "===========  ============  =====  ===========",
        "Config       Bench          Runs   CPU minutes",
        "===========  ============  =====  ===========",
    ]
    for (config, bench), value in sorted(seconds.items(), key=lambda item: -item[1]):
        lines.append(f"{config:<11}  {bench[:12]:<12}  {runs[(config, bench)]:>5}  {value / 60:>11.1f}")
    ngspice = sum(seconds.values())
    lines += ["===========  ============  =====  ===========", "",
              f"All ngspice runs took {ngspice / 60:.1f} CPU minutes. The whole CI run, builds, layout",
              f"checks and tests included, took {cpu / 60:.1f} CPU minutes and {wall} s "
              f"({wall / 60:.1f} min) of wall time.", "",
              "The field bench took these wall times at each corner, in seconds. The antenna-side",
              "decks run one after another beside the burst, and the strong-field deck runs beside",
              "them once the antenna-side ramp has found its field.", "",
              "=========  =====  =====  =====  ======  =====",
              "Corner     Ramps  Burst  Side   Strong  Total",
              "=========  =====  =====  =====  ======  ====="]
    for corner in CORNERS:
        run = fields[corner]
        lines.append(f"{corner:<9}  {run['ramps']:>5}  {run['burst']:>5}  {run['side']:>5}  "
                     f"{run['strong']:>6}  {run['total']:>5}")
    lines += ["=========  =====  =====  =====  ======  =====", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc/bench_time.rst")
    args = parser.parse_args()

    real = shutil.which("ngspice")
    if real is None:
        raise TimeError("ngspice is not on PATH")
    folder = ROOT / "build/bench_time"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "bin").mkdir(parents=True)
    log = folder / "ngspice_runs.log"
    log.write_text("")
    stand_in = folder / "bin/ngspice"
    stand_in.write_text(STAND_IN.format(python=sys.executable, real=real, log=str(log)))
    stand_in.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder / 'bin'}:{os.environ['PATH']}")

    start = time.monotonic()
    code = subprocess.run(["bash", ".ci/run"], cwd=ROOT, env=env).returncode
    wall = round(time.monotonic() - start)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        print(f"bench_time: .ci/run exited with {code} after {wall} s", file=sys.stderr)

    seconds, runs = bench_seconds(log.read_text())
    fields = {corner: field_times(ROOT / "build/signoff/tagfront/spec/field" / corner / "command.log")
              for corner in CORNERS}
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    args.out.write_text(table(commit, wall, usage.ru_utime + usage.ru_stime, seconds, runs, fields))
    print(args.out.read_text())
    sys.exit(1 if code else 0)


if __name__ == "__main__":
    try:
        main()
    except TimeError as error:
        print(f"bench_time: {error}", file=sys.stderr)
        sys.exit(1)
