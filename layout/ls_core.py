#!/usr/bin/env python3
"""Lagoon-Stagger core layout: ls_stage1, ls_stage2, ls_stage3 and ls_cbbias, from the kit's PCells."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DBU = 1e-3

# GDS layer numbers of the kit, drawing and label datatypes
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "Vmim": 129,
}
TEXT = 25
PIN = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Kit:
    """The kit's SG13_dev PCells, made by KLayout's Python and handed over as gdstk cells."""

    def __init__(self):
        klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
        sys.path += [str(klayout / "python"), str(klayout / "python" / "pycell4klayout-api" / "source" / "python")]
        import klayout.db as db
        self.db = db
        if not db.Technology.has_technology("sg13g2"):
            db.Technology.create_technology("sg13g2").load(str(klayout / "tech" / "sg13g2.lyt"))
        # The kit's PCell library preprocesses its modules into fixed file names in the temp folder, so two
        # drawings at once (faults are rebuilt in parallel) delete each other's files. Each run gets its own.
        tempfile.tempdir = tempfile.mkdtemp(prefix="ls_core-")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = None
        self.cache = {}

    def device(self, name, **params):
        """One PCell variant, named after its parameters so that equal devices share a cell."""
        key = (name, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        layout = self.db.Layout()
        layout.technology_name = "sg13g2"
        pcell = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if pcell is None:
            raise SystemExit(f"ls_core: the kit has no PCell {name} with {params}")
        tag = "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p").replace("-", "m")
        cell_name = f"{name}_{tag}" if tag else name
        top = layout.create_cell(cell_name)
        top.insert(self.db.CellInstArray(pcell.cell_index(), self.db.Trans()))
        top.flatten(True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pcell.gds"
            layout.write(str(path))
            library = gdstk.read_gds(str(path), unit=1e-6)
        cell = next(c for c in library.cells if c.name == cell_name)
        self.cache[key] = cell
        return cell


def layer(name):
    return LAYERS[name], 0


def rect(cell, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[name], datatype=0))


def label(cell, name, text, x, y):
    """A port label on a metal, as text and as a pin shape under it."""
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[name], texttype=TEXT))


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def bounds(device):
    (x0, y0), (x1, y1) = device.bounding_box()
    return x0, y0, x1, y1


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=DBU * 1e-6)
    library.add(cell, *cell.dependencies(True))
    folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / f"{cell.name}.gds"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import importlib
    modules = {"ls_stage1": "draw_stages", "ls_stage2": "draw_stages", "ls_stage3": "draw_stage3",
               "ls_cbbias": "draw_cbbias"}
    kit = Kit()
    for name in args.cells or list(modules):
        draw = getattr(importlib.import_module(modules[name]), name)
        write(draw(kit), Path(args.out))


if __name__ == "__main__":
    main()
