#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# op_check.py    tests of the operating-point post script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/op_check.py"

from tally import finish, report  # noqa: E402


def run(log_text, folder_set=True):
    """Exit code and output of the script on a run folder holding LOG_TEXT
    as run.log, or no run.log when LOG_TEXT is None."""
    with tempfile.TemporaryDirectory() as folder:
        if log_text is not None:
            (Path(folder) / "run.log").write_text(log_text)
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        if folder_set:
            env["SIGNOFF_DIR"] = folder
        result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# ---- logs ------------------------------------------------------------------
CLEAN = """Circuit: * pass_drop.sp
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
drop_mv = 153.491
"""
FALLBACK = """Circuit: * bg_loop.sp
Warning: singular matrix:  check node xbg.xr1.n1
Note: Transient op started
Note: Transient op finished successfully
vref_op_v = 0.555
"""

code, text = run(CLEAN)
report(code == 0, f"a clean log passes (exit {code})")

code, text = run(FALLBACK)
report(code != 0 and "transient operating point" in text, f"a log with the transient op fails (exit {code})")

code, text = run(CLEAN + "Transient op started\n")
report(code != 0, f"the line alone, late in the log, fails (exit {code})")

code, text = run(None)
report(code != 0 and "missing" in text, f"a missing log fails (exit {code})")

code, text = run("")
report(code != 0 and "empty" in text, f"an empty log fails (exit {code})")

code, text = run("\n  \n")
report(code != 0, f"a blank log fails (exit {code})")

code, text = run(CLEAN, folder_set=False)
report(code != 0, f"no run folder fails (exit {code})")

# signoff reads 'name = value' lines of a post script as figures
report(all(" = " not in line for line in run(FALLBACK)[1].splitlines()), "a failure prints no figure")

finish()
