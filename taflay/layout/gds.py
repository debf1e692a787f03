# ==========================================================================================
# taflay/layout/gds.py: EXTBlock over every rppd of a written GDS
# ==========================================================================================
"""Magic writes rppd without EXTBlock (111/0). Without it the kit's LVS deck finds no
resistor, and its DRC deck passes Rppd.c and Rppd.d unchecked, as both look inside EXTBlock.
The kit's own rppd cell has it over the union of its pSD and SalBlock: the resistor's poly,
head to head, grown by 0.18 um, and the SalBlock across the body. The same is added here in
each cell that holds the resistor's layers, so that a block placing the cell has it too."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

# GDS layers of the kit, (layer, datatype), from the layer table of SG13G2 Layout Rules 2
KIT_LAYERS: dict[str, tuple[int, int]] = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "TRANS":       (26, 0),
    "IND":         (27, 0),
    "SalBlock":    (28, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "MIM":         (36, 0),
    "PWell":       (46, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "EXTBlock":    (111, 0),
    "PolyRes":     (128, 0),
    "TopMetal2":   (134, 0),
}
GATPOLY  = KIT_LAYERS["GatPoly"]
NSD      = KIT_LAYERS["nSD"]
PSD      = KIT_LAYERS["pSD"]
SALBLOCK = KIT_LAYERS["SalBlock"]
EXTBLOCK = KIT_LAYERS["EXTBlock"]
POLYRES  = KIT_LAYERS["PolyRes"]

PSD_ENC = 0.18  # pSD and EXTBlock past the resistor's poly (Rppd.b, Rppd.d)


class GdsError(Exception):
    """A GDS that is missing, unreadable or empty."""


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def extblock(layout: db.Layout, cell: db.Cell) -> db.Region:
    """The EXTBlock that the rppd bodies drawn in this cell itself need (empty if none).

    An rhigh that Magic wrote has no nSD either, so it is taken for an rppd here; it needs
    the same EXTBlock."""
    body = (_region(layout, cell, POLYRES) & _region(layout, cell, PSD)
            & _region(layout, cell, SALBLOCK)) - _region(layout, cell, NSD)
    if body.is_empty():
        return db.Region()
    poly = (_region(layout, cell, GATPOLY) + _region(layout, cell, POLYRES)).merged()
    grow = round(PSD_ENC / layout.dbu)
    return (poly.interacting(body).sized(grow)
            + _region(layout, cell, SALBLOCK).interacting(body)).merged()


def read(path: Path, error: type[Exception] = GdsError) -> db.Layout:
    """A GDS read with klayout.db; a missing or unreadable file raises `error`."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise error(f"unreadable layout {path}: {exc}") from None
    return layout


def add_extblock(path: Path) -> list[str]:
    """Add the missing EXTBlock to every cell of the GDS at `path`, in place; return the names
    of the cells that changed. A GDS with nothing to add is not rewritten."""
    layout = read(path)
    if layout.cells() == 0:
        raise GdsError(f"GDS {path} holds no cell")

    changed = []
    target = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        missing = extblock(layout, cell) - db.Region(cell.shapes(target))
        if missing.is_empty():
            continue
        cell.shapes(target).insert(missing)
        changed.append(cell.name)

    if changed:
        layout.write(str(path))
    return changed
