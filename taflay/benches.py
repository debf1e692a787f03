# ==========================================================================================
# taflay/benches.py: bench decks from benches/templates into build/benches
# ==========================================================================================
"""Values come from design.py. The sign-off tool fills {vdd} and supplies the models,
temperature, seeds and cells."""
from __future__ import annotations

import sys
from pathlib import Path

import jinja2

from taflay import design

ROOT      = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "templates"
VCM       = 1.65   # V, the common-mode level of every node
VCAS      = 2.6    # V, collector cascode gate; the VDTA's replica feeds it in the biquad


def ib_per_kelvin(section: str) -> float:
    """The PTAT bias law of IB1 as A/K: IB = (k/q) T x 4 gm / ratio / ideality."""
    return design.bias(section, 0.0) / (design.T0)


def decks() -> dict[str, dict]:
    return {
        "ota": dict(cell="ota", vcm=VCM, vcas=VCAS, ib_per_kelvin=ib_per_kelvin("gm1")),
        "ota2": dict(cell="ota2", vcm=VCM, vcas=VCAS, ib_per_kelvin=ib_per_kelvin("gm3")),
        # primitives' grid (signoff/primitives.toml): a 1:4 mirror at IB1's level, a pair at
        # the gm1 tail
        "mirror": dict(cell="mirror_n14", iref="1.6u"),
        "pair": dict(cell="hbt_pair_d2", vcm=VCM, it="6.4u", vc=1.5),
    }


def write_all(out: Path) -> list[Path]:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, values in decks().items():
        path = out / f"{name}.sp"
        path.write_text(env.get_template(f"{name}.sp.j2").render(**values))
        written.append(path)
    return written


if __name__ == "__main__":
    for p in write_all(ROOT / "build" / "benches"):
        print(f"wrote {p.relative_to(ROOT)}")
    sys.exit(0)
