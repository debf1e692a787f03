# ==========================================================================================
# taflay/netlist/render.py: the cells' schematics, from the templates and the sizing
# ==========================================================================================
"""Render the cells' schematics into build/netlist and the biquad's Verilog-A model into
build/models. A VDTA's or the biquad's file holds every subcircuit below it. R1 and R2 are
written here without a template, and the layout's rppd primitive takes its schematic from
here too."""
from __future__ import annotations

import argparse
import sys
from dataclasses import asdict
from pathlib import Path

import jinja2

from taflay import design, sizing

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = Path(__file__).with_name("templates")
# A tail ratio other than 1:4 names the cell NAME_tN, so that a patched section becomes a cell
# of its own in both views.
DEFAULT_RATIO = 4

# OTA cell -> (template, section whose tail ratio it takes by default, tail nodes)
CELLS = {
    "ota": ("ota.spice.j2", "gm1", ["E1"]),
    "ota2": ("ota2.spice.j2", "gm3", ["E1", "E2"]),
}
# npn13G2 devices a side of each pair. ota2's ON2/ON1 is the filter's LP gain, and the pairs'
# offset difference lowers it as the square: four a side halve its variance.
PER_SIDE = {"ota": 2, "ota2": 4}
# section -> the OTA cell that realises it
SECTIONS = {"gm1": "ota", "gm2": "ota", "gm3": "ota2", "gm4": "ota"}
# VDTA -> its sections, section 1 (Z outputs) then section 2 (X outputs)
VDTAS = {"vdta1": ("gm1", "gm2"), "vdta2": ("gm3", "gm4")}
TOP = "biquad"
# R1 and R2 -> the rppd cell of the primitives' grid that the biquad places
RESISTOR_CELLS = {"R1": "rppd_r1", "R2": "rppd_r2"}
MODEL = ROOT / "build" / "models" / f"{TOP}.va"
# ohm, the model's load on each bias input
RBIAS = 100e3


# ------------------------------------------------------------------------------------------
# The OTAs and the VDTAs
# ------------------------------------------------------------------------------------------
def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def cell_name(base: str, ratio: int) -> str:
    return base if ratio == DEFAULT_RATIO else f"{base}_t{ratio}"


def load_units(ratio: int) -> int:
    """PMOS units of the IB reference in one load of IT/2, for a tail of `ratio` units."""
    if ratio % 2:
        raise design.DesignError(f"tail ratio {ratio} is odd: a load of IT/2 needs ratio/2 "
                                 f"whole units of IB")
    return ratio // 2


def section_cell(section: str) -> str:
    """The OTA cell of a section at its tail ratio: ota, ota2, or ota_t8 for a 1:8 tail."""
    if section not in SECTIONS:
        raise design.DesignError(f"unknown section {section!r}; sections are "
                                 f"{', '.join(SECTIONS)}")
    return cell_name(SECTIONS[section], design.ratio(section))


def render(base: str, ratio: int | None = None, size: sizing.Sizing | None = None) -> str:
    """One OTA cell, at `ratio` or its default section's."""
    if base not in CELLS:
        raise ValueError(f"unknown cell {base!r}; cells are {', '.join(CELLS)}")
    template, section, tails = CELLS[base]
    r = design.ratio(section) if ratio is None else ratio
    if not isinstance(r, int) or r <= 0:
        raise design.DesignError(f"tail ratio must be a positive integer, got {r!r}")
    s = size or sizing.chosen()
    return _env().get_template(template).render(name=cell_name(base, r), ratio=r, s=s,
                                                tails=tails, per_side=PER_SIDE[base],
                                                load_units=load_units(r),
                                                bypass=sizing.BYPASS)


def _section(section: str, size: sizing.Sizing | None) -> str:
    return render(SECTIONS[section], design.ratio(section), size)


def render_vdta(name: str, size: sizing.Sizing | None = None, children: bool = True) -> str:
    """A VDTA from its two sections' cells and the VCAS replica."""
    if name not in VDTAS:
        raise ValueError(f"unknown VDTA {name!r}; VDTAs are {', '.join(VDTAS)}")
    first, second = VDTAS[name]
    kids = list(dict.fromkeys([_section(first, size), _section(second, size)]))
    return _env().get_template(f"{name}.spice.j2").render(
        name=name, s=size or sizing.chosen(), section1=section_cell(first),
        section2=section_cell(second), children="".join(kids) if children else "")


# ------------------------------------------------------------------------------------------
# R1 and R2
# ------------------------------------------------------------------------------------------
def series_nets(segments: int) -> list[str]:
    """The series chain's nets, A to B."""
    return ["A"] + [f"N{k}" for k in range(1, segments)] + ["B"]


def segmented(name: str, w: float, l: float, segments: int, dummies: int, tie: str) -> str:
    """An rppd resistor of `segments` bodies of w x l um in series from A to B, with `dummies`
    bodies at each end tied as `tie` says, one line a body in the layout's order."""
    if tie not in sizing.TIES:
        raise ValueError(f"rppd {name}: tie must be one of {', '.join(sizing.TIES)}, "
                         f"got {tie!r}")
    chain = series_nets(segments)
    left, right = ("VSS", "VSS") if tie == "VSS" else ("A", "B")
    ends = "VSS" if tie == "VSS" else "A and B"

    # Left dummies, the chain, right dummies
    pairs = [(left, left)] * dummies
    pairs += [(chain[k], chain[k + 1]) for k in range(segments)]
    pairs += [(right, right)] * dummies
    body = [f"XR{i} {a} {b} VSS rppd w={w:g}u l={l:g}u m=1 b=0"
            for i, (a, b) in enumerate(pairs)]

    head = (f"* rppd {name}: {segments} bodies of {w:g} x {l:g} um in series; dummies "
            + (f"{dummies} a side on {ends}" if dummies else "none"))
    return "\n".join([head, f".subckt {name} A B VSS"] + body + [f".ends {name}"]) + "\n"


def resistor(name: str) -> str:
    """R1's or R2's cell, segments and dummies included."""
    if name not in RESISTOR_CELLS:
        raise ValueError(f"unknown resistor {name!r}; resistors are {', '.join(RESISTOR_CELLS)}")
    return segmented(RESISTOR_CELLS[name], **asdict(sizing.SEGMENTED[name]))


# ------------------------------------------------------------------------------------------
# The biquad
# ------------------------------------------------------------------------------------------
def render_biquad(size: sizing.Sizing | None = None) -> str:
    kids = [_section(sec, size) for sec in SECTIONS]
    kids += [render_vdta(v, size, children=False) for v in VDTAS]
    kids += [resistor(r) for r in RESISTOR_CELLS]
    return _env().get_template(f"{TOP}.spice.j2").render(
        children="".join(dict.fromkeys(kids)), vdta1="vdta1", vdta2="vdta2",
        r1=RESISTOR_CELLS["R1"], r2=RESISTOR_CELLS["R2"], c=sizing.CAPACITORS)


# ------------------------------------------------------------------------------------------
# The Verilog-A model
# ------------------------------------------------------------------------------------------
def conductance(name: str) -> float:
    """G1 or G2 in S: R1's or R2's segments in series at tt."""
    if name not in RESISTOR_CELLS:
        raise ValueError(f"unknown resistor {name!r}; resistors are {', '.join(RESISTOR_CELLS)}")
    drawn = sizing.SEGMENTED[name]
    return 1 / (drawn.segments * sizing.rppd_ohms(drawn.w, drawn.l))


def supply_current(temp_c: float = 27.0) -> float:
    """The biquad's own draw from VDD at nominal bias, in A: each section's tails and its PMOS
    reference of IB, and each VDTA's replica of 1.5 IB of its first section. The bias inputs
    are the bias source's."""
    total = 0.0
    for section, cell in SECTIONS.items():
        ib = design.bias(section, temp_c)
        total += len(CELLS[cell][2]) * design.ratio(section) * ib + ib
    for first, _ in VDTAS.values():
        total += 1.5 * design.bias(first, temp_c)
    return total


def render_model() -> str:
    """The biquad's Verilog-A model with the design's gm law and the drawn R and C."""
    c = sizing.CAPACITORS

    def chain(name: str) -> str:
        drawn = sizing.SEGMENTED[name]
        return f"{drawn.segments} rppd segments of {drawn.w:g} x {drawn.l:g} um"

    return _env().get_template(f"{TOP}.va.j2").render(
        g1=conductance("R1"), g2=conductance("R2"), r1=chain("R1"), r2=chain("R2"),
        c1=c.units1 * c.unit_ff * 1e-15, c2=c.units2 * c.unit_ff * 1e-15, c=c,
        rbias=RBIAS, idd=supply_current(), tau=design.EXCESS_DELAY, k_over_q=design.K_OVER_Q,
        ideality=design.IDEALITY, ratios={s: design.ratio(s) for s in SECTIONS})


# ------------------------------------------------------------------------------------------
# The files
# ------------------------------------------------------------------------------------------
def schematics(size: sizing.Sizing | None = None) -> dict[str, str]:
    """cell -> its schematic file's text, for every cell that the build draws."""
    out = {base: render(base, size=size) for base in CELLS}
    for section in SECTIONS:
        out.setdefault(section_cell(section), _section(section, size))
    out |= {v: render_vdta(v, size) for v in VDTAS}
    out[TOP] = render_biquad(size)
    return out


def write_all(out: Path, size: sizing.Sizing | None = None) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in schematics(size).items():
        path = out / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--sizing", choices=sorted(sizing.CANDIDATES), default=sizing.CHOSEN,
                    help="a candidate of the OTA section study")
    args = ap.parse_args(argv)
    for p in write_all(ROOT / "build" / "netlist", sizing.CANDIDATES[args.sizing]):
        print(f"wrote {p.relative_to(ROOT)} ({args.sizing})")
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    MODEL.write_text(render_model())
    print(f"wrote {MODEL.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
