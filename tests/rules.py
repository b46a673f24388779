#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py    tests of the latch-up and wide-metal checks
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
from tally import finish, report  # noqa: E402


def gds(folder, name, shapes):
    """A one-cell GDS of (layer, datatype, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, x0, y0, x1, y1 in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def check(path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/rules.py"), str(path)],
                            capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            counts[key] = int(value)
    return result.returncode, counts


def expect(path, lub, spacing, label):
    code, counts = check(path)
    want = {"lub_violations": lub, "spacing_violations": spacing}
    ok = counts == want and code == (1 if lub or spacing else 0)
    report(ok, f"{label}: exit {code}, {counts} (expected {want})")


NPLUS = (1, 0, 0, 0, 2, 2)
NWELL_NPLUS = [(1, 0, 60, 0, 62, 2), (31, 0, 58, -2, 64, 4)]


def tie(x):
    return [(1, 0, x, 0, x + 1, 1), (14, 0, x - 0.2, -0.2, x + 1.2, 1.2)]


with tempfile.TemporaryDirectory() as folder:
    # ---- LU.b ------------------------------------------------------------------
    # The far corner of the N+ box at (0, 2) is 18.1 um from a tie at 18 um and
    # 22.1 um from one at 22 um. N+ inside NWell is a tap, not a latch-up source.
    expect(gds(folder, "tie_near", [NPLUS] + tie(18) + NWELL_NPLUS), 0, 0, "tie within 20 um")
    expect(gds(folder, "tie_far", [NPLUS] + tie(22) + NWELL_NPLUS), 1, 0, "tie 22 um away")
    expect(gds(folder, "tie_none", [NPLUS]), 1, 0, "no tie at all")

    # ---- Metal1 ----------------------------------------------------------------
    # Two 1 um lines over a 5 um run: 0.2 um breaks the 0.22 um rule, 0.25 um
    # does not. Narrow lines, or a run of only 0.5 um, are outside the rule.
    expect(gds(folder, "m1_close", [(8, 0, 0, 0, 5, 1), (8, 0, 0, 1.2, 5, 2.2)]), 0, 1, "Metal1 wide at 0.2 um")
    expect(gds(folder, "m1_apart", [(8, 0, 0, 0, 5, 1), (8, 0, 0, 1.25, 5, 2.25)]), 0, 0, "Metal1 wide at 0.25 um")
    expect(gds(folder, "m1_narrow", [(8, 0, 0, 0, 5, 0.2), (8, 0, 0, 0.4, 5, 0.6)]), 0, 0, "Metal1 narrow at 0.2 um")
    expect(gds(folder, "m1_short", [(8, 0, 0, 0, 5, 1), (8, 0, 4.5, 1.2, 9.5, 2.2)]), 0, 0, "Metal1 wide, 0.5 um run")

    # ---- Metal2 and TopMetal2 --------------------------------------------------
    # A 12 um line 0.5 um from another over 20 um breaks the 0.6 um rule only.
    expect(gds(folder, "m2_wide", [(10, 0, 0, 0, 20, 12), (10, 0, 0, 12.5, 20, 13)]), 0, 1, "Metal2 12 um wide at 0.5 um")
    expect(gds(folder, "m2_apart", [(10, 0, 0, 0, 20, 12), (10, 0, 0, 12.6, 20, 13)]), 0, 0, "Metal2 12 um wide at 0.6 um")
    expect(gds(folder, "tm2_close", [(134, 0, 0, 0, 60, 6), (134, 0, 0, 10, 60, 16)]), 0, 1, "TopMetal2 at 4 um")
    expect(gds(folder, "tm2_apart", [(134, 0, 0, 0, 60, 6), (134, 0, 0, 11, 60, 17)]), 0, 0, "TopMetal2 at 5 um")

    # ---- input that cannot be read ---------------------------------------------
    garbled = Path(folder) / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds stream")
    code, counts = check(garbled)
    report(code == 2 and not counts, f"a garbled GDS fails (exit {code}, {counts})")
    code, counts = check(Path(folder) / "missing.gds")
    report(code == 2 and not counts, f"a missing GDS fails (exit {code}, {counts})")

finish()
