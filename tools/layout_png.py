#!/usr/bin/env python3
"""Draw the four core cells side by side (ls_stage1, ls_stage2, ls_stage3, ls_cbbias) into one small PNG."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ls_stage1", "ls_stage2", "ls_stage3", "ls_cbbias"]
GAP = 20.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ls_core")
    x = 0.0
    for name in CELLS:
        path = Path(args.gds) / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"layout_png: {path} is missing; run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # at this size every text, the PCells' annotations included, is only clutter
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)
    view.save_image(args.out, args.width, height)
    print(f"layout_png: wrote {args.out} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
