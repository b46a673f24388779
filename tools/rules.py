#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py    latch-up and wide-metal spacing checks on a GDS
# ----------------------------------------------------------------------------
"""Measure LU.b and the wide-metal spacing rules on a drawn GDS.

Runs under the Python that has the klayout module ($PYTHON_EXE). Prints every
violation and one count per rule, and exits non-zero when any rule is broken
or the file cannot be read.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

# ---- layers ----------------------------------------------------------------
ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---- rules -----------------------------------------------------------------
# Largest distance from any part of N+ Activ outside NWell to a substrate tie.
TIE_REACH = 20.0

# Space beside a line wider than the width, over a parallel run longer than
# the run (um): (layer, width, run, space).
SPACING = [
    ("Metal1",    0.30,  1.0, 0.22),
    ("Metal1",    10.0, 10.0, 0.60),
    ("Metal2",    0.39,  1.0, 0.24),
    ("Metal2",    10.0, 10.0, 0.60),
    ("Metal3",    0.39,  1.0, 0.24),
    ("Metal3",    10.0, 10.0, 0.60),
    ("Metal4",    0.39,  1.0, 0.24),
    ("Metal4",    10.0, 10.0, 0.60),
    ("Metal5",    0.39,  1.0, 0.24),
    ("Metal5",    10.0, 10.0, 0.60),
    ("TopMetal2",  5.0, 50.0, 5.00),
]


class RuleError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def tie_reach(layout, top):
    """Parts of N+ Activ outside NWell that lie farther than TIE_REACH from a tie.

    The reach is a 64-gon inscribed in the circle, so a part that it covers is
    within the distance for certain.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    tie = (activ & psd) - nwell
    radius = round(TIE_REACH / layout.dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    reach = tie.minkowski_sum(disc) if not tie.is_empty() else db.Region()
    return [(polygon.bbox().transformed(db.CplxTrans(layout.dbu)))
            for polygon in (nplus - reach).each()]


def wide_spacing(layout, top):
    """(rule, box) for each space beside a wide line below its rule.

    Where both lines are wide the gap is found from either side, so each gap
    is counted once.
    """
    found = []
    for name, width, run, space in SPACING:
        metal = region(layout, top, METALS[name])
        half = round(width / layout.dbu / 2)
        for shape in metal.each():
            own = db.Region(shape)
            wide = own.sized(-half).sized(half) & own
            if wide.is_empty():
                continue
            others = metal - own
            pairs = wide.separation_check(others, round(space / layout.dbu), False,
                                          db.Region.Euclidian, None,
                                          round(run / layout.dbu) + 1, None)
            for pair in pairs.each():
                box = pair.bbox().transformed(db.CplxTrans(layout.dbu))
                rule = f"{name} {space} um beside lines wider than {width} um"
                if (rule, str(box)) not in {(r, str(b)) for r, b in found}:
                    found.append((rule, box))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()

    layout, top = load(args.gds)
    far = tie_reach(layout, top)
    close = wide_spacing(layout, top)
    for box in far:
        print(f"LU.b: N+ Activ farther than {TIE_REACH} um from a substrate tie at {box}")
    for rule, box in close:
        print(f"spacing: {rule} at {box}")
    print(f"lub_violations = {len(far)}")
    print(f"spacing_violations = {len(close)}")
    return 1 if far or close else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
