#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# op_check.py    fail a run that had no operating point
# ----------------------------------------------------------------------------
"""Post script of the benches whose figures rest on an operating point.

When the operating point fails, ngspice falls back to a transient one and
says "Transient op started" in its log. The run then holds no real operating
point, so this script exits non-zero, which voids the run in signoff. A log
that is missing or empty fails too.
"""
import os
import sys
from pathlib import Path

MARK = "Transient op started"


def problem(log):
    """Why the run in LOG has no operating point, or None."""
    if not log.is_file():
        return f"{log} is missing"
    text = log.read_text(errors="replace")
    if not text.strip():
        return f"{log} is empty"
    if MARK in text:
        return f"ngspice fell back to a transient operating point ('{MARK}' in {log})"
    return None


def main():
    # signoff reads 'name = value' lines of this output as figures, so the
    # messages hold no equals sign.
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_check: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    reason = problem(Path(folder) / "run.log")
    if reason:
        print(f"op_check: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
