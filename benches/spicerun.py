# ----------------------------------------------------------------------------
# spicerun.py    deck runs shared by the command benches
# ----------------------------------------------------------------------------
"""Deck text, ngspice runs and printed figures for field.py and antenna.py."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted|"
                     r"[Cc]ould not find|unknown (subckt|model)")
# Icarus reports a controller that it cannot load on stderr, and ngspice then
# runs on without it.
NO_CONTROLLER = re.compile(r"Unable to open input file|cannot open shared object")


class BenchError(Exception):
    pass


def figures(text, errors=""):
    """Figures printed as 'name = number'; an ngspice failure raises.

    TEXT is ngspice's output and ERRORS its error stream, which is only
    searched for a controller that did not load, because failed measures
    that a deck expects are reported there too.
    """
    for line in errors.splitlines():
        if NO_CONTROLLER.search(line):
            raise BenchError(f"co-simulation did not start: {line.strip()}")
    values = {}
    for line in text.splitlines():
        if FAILURE.search(line) or NO_CONTROLLER.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def fill(name, include, circuit, params):
    """Deck NAME from benches/ with its INCLUDE line replaced by CIRCUIT and PARAMS set."""
    text = (ROOT / "benches" / name).read_text()
    if include not in text:
        raise BenchError(f"{name} has no line '{include}'")
    text = text.replace(include, circuit, 1)
    for key, value in params.items():
        pattern = rf"(?m)^(\.param\b.*\b{key}=)\S+"
        if not re.search(pattern, text):
            raise BenchError(f"{name} has no parameter {key}")
        text = re.sub(pattern, rf"\g<1>{value:.6g}", text)
    return text


def folder_for(label):
    folder = Path(os.environ["SIGNOFF_DIR"]) / label
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(text, folder, label):
    """Run deck TEXT in FOLDER on one thread and return its figures."""
    osdi = KIT / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / model}\n" for model in OSDI)
                                       + "set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    print(f"{label}: wall time {time.monotonic() - start:.0f} s", file=sys.stderr)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {result.returncode}")
    values = figures(result.stdout, result.stderr)
    print(f"{label}: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()),
          file=sys.stderr)
    return values
