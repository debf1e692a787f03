# ==========================================================================================
# doc/studies/biquad_floorplan.py: a small picture of the biquad's layout
# ==========================================================================================
"""Run with the KLayout Python ($PYTHON_EXE) from the project's root after `make layout`."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[2]
GDS    = ROOT / "build" / "gds" / "biquad.gds"
OUT    = ROOT / "doc" / "studies" / "biquad_floorplan.png"
PIXELS = (430, 1000)  # width, height; the cell is 143 x 336 um
# layer, datatype: Activ, NWell, GatPoly, Metal1, Metal4, Metal5, MIM, TopMetal1, TopMetal2
SHOWN  = {(1, 0), (31, 0), (5, 0), (8, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def open_view(shown: set[tuple[int, int]]) -> lay.LayoutView:
    """The biquad's GDS in the kit's colours, the `shown` layers alone, on white."""
    props = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                 "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    return view


def main() -> int:
    if not GDS.is_file():
        print(f"floorplan: no {GDS} (run make layout first)", file=sys.stderr)
        return 1
    view = open_view(SHOWN)
    view.zoom_fit()
    view.save_image(str(OUT), *PIXELS)
    print(f"floorplan: wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
