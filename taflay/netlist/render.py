"""Render the cells' schematics from the Jinja2 templates: `python -m taflay.netlist.render`.

Each section's tail ratio comes from design.TAIL_RATIO, and a cell is named by it (DR-10): the
default 1:4 keeps the plain name, another ratio gives NAME_tN, so a patched section becomes a
cell of its own in both views.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2

from taflay import design, sizing

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = Path(__file__).with_name("templates")
DEFAULT_RATIO = 4

# cell -> (template, section whose tail ratio it takes, tail nodes)
CELLS = {
    "ota": ("ota.spice.j2", "gm1", ["E1"]),
    "ota2": ("ota2.spice.j2", "gm3", ["E1", "E2"]),
}


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def cell_name(base: str, ratio: int) -> str:
    return base if ratio == DEFAULT_RATIO else f"{base}_t{ratio}"


def render(base: str, ratio: int | None = None, size: sizing.Sizing | None = None) -> str:
    if base not in CELLS:
        raise ValueError(f"unknown cell {base!r}; cells are {', '.join(CELLS)}")
    template, section, tails = CELLS[base]
    r = design.ratio(section) if ratio is None else ratio
    if not isinstance(r, int) or r <= 0:
        raise design.DesignError(f"tail ratio must be a positive integer, got {r!r}")
    s = size or sizing.chosen()
    return _env().get_template(template).render(name=cell_name(base, r), ratio=r, s=s,
                                                tails=tails)


def write_all(out: Path, size: sizing.Sizing | None = None) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for base in CELLS:
        path = out / f"{base}.spice"
        path.write_text(render(base, size=size))
        written.append(path)
    return written


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--sizing", choices=sorted(sizing.CANDIDATES), default=sizing.CHOSEN,
                    help="a candidate of the OTA study (docs/studies/ota.md)")
    args = ap.parse_args(argv)
    for p in write_all(ROOT / "build" / "netlist", sizing.CANDIDATES[args.sizing]):
        print(f"wrote {p.relative_to(ROOT)} ({args.sizing})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
