# ==========================================================================================
# taflay/benches.py: bench decks from benches/templates into build/benches
# ==========================================================================================
"""Values come from design.py. The sign-off tool fills {vdd} and $ROOT and supplies the
models, temperature, seeds and cells."""
from __future__ import annotations

import sys
from pathlib import Path

import jinja2

from taflay import design

ROOT      = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "templates"
VCM       = 1.65   # V, the common-mode level of every node
VCAS      = 2.6    # V, collector cascode gate; the VDTA's replica feeds it in the biquad

# ------------------------------------------------------------------------------------------
# The biquad's benches
# ------------------------------------------------------------------------------------------
POINTS  = 20        # a decade, crossings interpolated between them
LP_AT   = "10k"     # Hz, the LP passband point
RIPPLE  = 0.01      # V on VDD
NORTON  = "1meg"    # ohm, the previous stage on the driven input
OPEN    = "1e12"    # ohm, an input left open
# IB1 = IB2 = k x nominal: 11 points log-spaced from 0.40 to 2.50, k = 1 among them
TUNING  = tuple(float(f"{0.40 * (2.50 / 0.40) ** (i / 10):.4g}") for i in range(11))

# Operating-point start: the bias diodes near their level, the filter nodes at VCM, every
# HBT's terminals near their levels, and a leak of 1 Tohm from every node to ground. From
# ngspice's own start of 0 V the first Newton step forward-biases base-emitter and
# base-collector junctions by up to 1.65 V and the HBTs' thermal nodes go NaN.
RSHUNT  = "1e12"
VBE     = 0.68     # V, an npn13G2 at 1.6 uA, tt, 27 C
VCE     = 0.5      # V, the collector over its emitter, as the VCAS replica sets it
NODESET = " ".join([f"v(ib{n})=0.8" for n in range(1, 5)] +
                   [f"v(in{n})={VCM}" for n in range(1, 4)])
SUPPLIES = ("0", "vdd", "vss", "vcm")


def hbt_start(hbts) -> str:
    """Nodeset terms for every inner node of the given HBTs (taflay.checks.vce.Hbt):
    bases at VCM, emitters VBE under it, collectors VCE over their emitters."""
    levels = {}
    for h in hbts:
        levels.setdefault(h.base, VCM)
        levels.setdefault(h.emitter, VCM - VBE)
        levels.setdefault(h.collector, VCM - VBE + VCE)
    ports = {f"in{n}" for n in range(1, 4)} | set(SUPPLIES)
    return " ".join(f"v({node})={level:.2f}" for node, level in sorted(levels.items())
                    if node.lower() not in ports)


def biquad_start() -> str:
    """The biquad's whole nodeset, its inner nodes named as ngspice names them under XDUT."""
    from taflay.checks import vce
    from taflay.netlist import render
    hbts = vce.flatten(vce.parse(render.render_biquad()), render.TOP)
    return NODESET + " " + hbt_start(h for h in hbts if not h.dummy)


def ib_per_kelvin(section: str) -> float:
    """The PTAT bias law of IB1 as A/K: IB = (k/q) T x 4 gm / ratio / ideality."""
    return design.bias(section, 0.0) / (design.T0)


def decks() -> dict[str, dict]:
    biquad = dict(vcm=VCM, rshunt=RSHUNT, nodeset=biquad_start(), points=POINTS)
    return {
        "ota": dict(cell="ota", vcm=VCM, vcas=VCAS, ib_per_kelvin=ib_per_kelvin("gm1")),
        "ota2": dict(cell="ota2", vcm=VCM, vcas=VCAS, ib_per_kelvin=ib_per_kelvin("gm3")),
        # primitives' grid (signoff/primitives.toml): a 1:4 mirror at IB1's level, a pair at
        # the gm1 tail
        "mirror": dict(cell="mirror_n14", iref="1.6u"),
        "pair": dict(cell="hbt_pair_d2", vcm=VCM, it="6.4u", vc=1.5),
        "op": biquad,
        "lp": biquad | dict(lp_at=LP_AT),
        "bp": biquad,
        "tune": biquad | dict(tuning=TUNING),
        "psrr": biquad | dict(ripple=RIPPLE, norton=NORTON, open=OPEN),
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
