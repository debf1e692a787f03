# ==========================================================================================
# doc/studies/guard_rings_view.py: one pair's two rings, and the array's corner
# ==========================================================================================
"""Run with the KLayout Python ($PYTHON_EXE) from the project's root after `make layout`;
it borrows the floorplan script's view, from the same folder."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from biquad_floorplan import GDS, open_view

ROOT   = Path(__file__).resolve().parents[2]
OUT    = ROOT / "doc" / "studies"
PIXELS = (800, 400)
MARGIN = 1.0  # um round the ring
# Activ, Cont, Metal1, pSD, NWell, MIM
SHOWN  = {(1, 0), (6, 0), (8, 0), (14, 0), (31, 0), (36, 0)}
# picture -> (cell whose first placement it frames, part of its box: x0, y0, x1, y1)
VIEWS  = {"guard_rings_pair.png": ("vdta1_rep_well", (0.0, 0.0, 1.0, 1.0)),
          "guard_rings_array.png": ("biquad_ring", (0.0, 0.0, 0.25, 0.125))}


def placed_box(layout: db.Layout, name: str) -> db.DBox:
    """The box of the first placement of a cell, in the top cell's um."""
    cell = layout.cell(name)
    if cell is None:
        raise LookupError(f"no cell {name} in {GDS}")
    it = layout.top_cell().begin_instances_rec()
    it.targets = [cell.cell_index()]
    while not it.at_end():
        if it.inst_cell().cell_index() == cell.cell_index():
            return cell.dbbox().transformed(it.dtrans() * it.inst_dtrans())
        it.next()
    raise LookupError(f"cell {name} is not placed in {GDS}")


def main() -> int:
    if not GDS.is_file():
        print(f"rings view: no {GDS} (run make layout first)", file=sys.stderr)
        return 1
    view = open_view(SHOWN)

    layout = view.cellview(0).layout()
    for picture, (name, (a, b, c, d)) in VIEWS.items():
        box = placed_box(layout, name)
        part = db.DBox(box.left + a * box.width(), box.bottom + b * box.height(),
                       box.left + c * box.width(), box.bottom + d * box.height())
        view.zoom_box(part.enlarged(MARGIN, MARGIN))
        view.save_image(str(OUT / picture), *PIXELS)
        print(f"rings view: wrote {(OUT / picture).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
