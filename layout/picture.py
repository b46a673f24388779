#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py    PNG of the drawn core cells
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP = 20.0


def main():
    output = Path(sys.argv[1])
    sources = [Path(name) for name in sys.argv[2:]]

    # cells side by side, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(str(source))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    combined = output.with_suffix(".gds")
    layout.write(str(combined))
    view = lay.LayoutView()
    view.load_layout(str(combined))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(output), 1600, 400)
    combined.unlink()


if __name__ == "__main__":
    main()
