# ==========================================================================================
# doc/studies/biquad_shift.py: f0 and Q shift from the extracted capacitances
# ==========================================================================================
"""Run from the project's root, with it on PYTHONPATH, once doc/studies/biquad_layout.sh has
extracted the biquad and the VDTAs. Every net but the four filter nodes counts as
small-signal ground, and the sections are ideal transconductors: the calculation holds
capacitance alone."""
from __future__ import annotations

import sys
from pathlib import Path

from taflay import sizing, topology
from taflay.checks import coupling

EXTRACTED = Path("build/extracted")
# biquad net -> node of the table
NODES = {"n1": "N1", "in2": "N2", "in1": "N3", "in3": "N4"}
# VDTA pin -> biquad net
PINS = {"vdta1": {"zp": "n1", "n": "in2", "xn": "in1"},
        "vdta2": {"xp": "n1", "zn1": "in2", "p": "in1", "zp": "in3"}}


def strays(pairs: dict, names: dict[str, str]) -> dict[tuple[str, str], float]:
    """Capacitors of the netlist's pairs, renamed to the table's nodes and grounds."""
    out: dict[tuple[str, str], float] = {}
    for (a, b), c in pairs.items():
        ends = [NODES.get(names.get(n, ""), "VSS") for n in (a, b)]
        if ends == ["VSS", "VSS"] or ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends, key=lambda n: (n == "VSS", n)))
        out[key] = out.get(key, 0.0) + c
    return out


def main() -> int:
    unit = sizing.CAPACITORS.unit_ff * 1e-15
    values = dict(topology.DESIGN, C1=sizing.CAPACITORS.units1 * unit,
                  C2=sizing.CAPACITORS.units2 * unit)
    try:
        biquad = coupling.capacitors((EXTRACTED / "biquad.spice").read_text(), "biquad")
        vdtas: dict[tuple[str, str], float] = {}
        for name, pins in PINS.items():
            pairs = coupling.capacitors((EXTRACTED / f"{name}.spice").read_text(), name)
            for key, c in strays(pairs, pins).items():
                vdtas[key] = vdtas.get(key, 0.0) + c
    except (OSError, coupling.CouplingError) as error:
        print(f"shift: error: {error}", file=sys.stderr)
        return 1
    whole = strays(biquad, {n: n for n in NODES})

    top = {k: whole.get(k, 0.0) - vdtas.get(k, 0.0) for k in set(whole) | set(vdtas)}

    def plus(keep) -> dict[tuple[str, str], float]:
        return {k: vdtas.get(k, 0.0) + (top[k] if keep(k) else 0.0) for k in top}

    cases = {
        "no strays": {},
        "the VDTAs' strays": vdtas,
        "the VDTAs' and the top level's N1-N2": plus(lambda k: k == ("N1", "N2")),
        "the VDTAs' and the top level's N1 and N2 to ground":
            plus(lambda k: k in (("N1", "VSS"), ("N2", "VSS"))),
        "the VDTAs' and the top level's on N3 and N4": plus(lambda k: "N3" in k or "N4" in k),
        "the extracted biquad's": whole,
    }
    figures = {name: topology.bandpass_f0_q(values, s) for name, s in cases.items()}
    f_v, q_v = figures["the VDTAs' strays"]
    for name, s in cases.items():
        listed = ", ".join(f"{a}-{b} {c * 1e15:.1f} fF" for (a, b), c in sorted(s.items()))
        f0, q = figures[name]
        print(f"shift {name}: f0 {f0 / 1e6:.4f} MHz ({100 * (f0 / f_v - 1):+.2f} %), "
              f"Q {q:.4f} ({100 * (q / q_v - 1):+.2f} %); {listed or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
