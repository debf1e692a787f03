# ==========================================================================================
# taflay/benches.py: bench decks from benches/templates into build/benches
# ==========================================================================================
"""Values come from design.py. The sign-off tool fills {vdd} and $ROOT and supplies the
models, temperature, seeds and cells."""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path
from typing import Mapping

import jinja2

from taflay import design
from taflay.netlist import spice

ROOT      = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "templates"
CONFIG    = ROOT / "signoff" / "biquad.toml"
LIMITS    = ROOT / "signoff" / "biquad.limits.toml"
VCM       = 1.65   # V, the common-mode level of every node
VCAS      = 2.6    # V, collector cascode gate; the VDTA's replica feeds it in the biquad

# ------------------------------------------------------------------------------------------
# The biquad's benches
# ------------------------------------------------------------------------------------------
POINTS       = 20       # a decade, crossings interpolated between them
LP_AT        = "10k"    # Hz, the LP passband point
HP_AT        = "20meg"  # Hz, the HP passband point
NOTCH_POINTS = 200      # a decade, from f0/2 to 2 f0 of eq. (8)
AP_POINTS    = 50       # a decade, 10 kHz to 10 MHz
NOISE_FROM   = "10k"    # Hz, the noise band
NOISE_TO     = "10meg"  # Hz
THD_PEAK     = "2u"     # A, the sine into IN2
THD_AT       = 100e3    # Hz, its frequency
THD_PERIODS  = 10       # the last one is analysed
THD_STEPS    = 400      # a period at most, so 25 ns
HARMONICS    = 9        # the fundamental and eight more
K_LOW        = 0.40     # the tuning list's lowest k, where the input range is least
RIPPLE       = 0.01     # V on VDD
NORTON       = "1meg"   # ohm, the previous stage on the driven input
OPEN         = "1e12"   # ohm, an input left open
# IB1 = IB2 = k x nominal: 11 points log-spaced from 0.40 to 2.50, k = 1 among them
TUNING       = tuple(float(f"{0.40 * (2.50 / 0.40) ** (i / 10):.4g}") for i in range(11))
RANGE_SEARCH = 4        # k <- k x target / f0 steps to each end of the tuning range
RANGE_TOL    = 0.001    # an end's f0 within 0.1 % of its target
RANGE_POINTS = 7        # k values from end to end, log-spaced, both ends included

# Operating-point start. ngspice's first Newton step puts every npn13G2 junction at its
# critical voltage, about 18 mA a device, whose heat sends the thermal nodes to NaN unless
# the nodeset holds them at zero rise, and a cascode whose gate VCAS starts under its
# collector leaves that collector floating. The start holds the bias diodes, the filter
# nodes, the HBT terminals, their thermal nodes and VCAS near their levels, with a leak of
# 1 Tohm from every node. It names only nodes of the netlist that it is made from. The
# decks go to gmin stepping from it at once; NEWTON_FIRST tries Newton from it before.
RSHUNT       = "1e12"
NEWTON_FIRST = False
VBE          = 0.68    # V, an npn13G2 at 1.6 uA, tt, 27 C
VCE          = 0.5     # V, the collector over its emitter, as the VCAS replica sets it
VCAS_AT      = 2.45    # V, the replica's VCAS at tt
NODESET      = " ".join([f"v(ib{n})=0.8" for n in range(1, 5)] +
                       [f"v(in{n})={VCM}" for n in range(1, 4)])
SUPPLIES     = ("0", "vdd", "vss", "vcm")
THERMAL      = "t"     # the kit's npn13G2 subcircuit names its thermal node t
VCAS_NET     = re.compile(r"(^|.*[._])vcas$")
TERM         = re.compile(r"v\(([^()\s]+)\)=[-+0-9.eE]+")


def hbt_start(hbts) -> str:
    """Nodeset terms for every inner node of the given HBTs (taflay.netlist.spice.Hbt):
    bases at VCM, emitters VBE under it, collectors VCE over their emitters."""
    levels = {}
    for h in hbts:
        levels.setdefault(h.base, VCM)
        levels.setdefault(h.emitter, VCM - VBE)
        levels.setdefault(h.collector, VCM - VBE + VCE)
    ports = {f"in{n}" for n in range(1, 4)} | set(SUPPLIES)
    return " ".join(f"v({node})={level:.2f}" for node, level in sorted(levels.items())
                    if node.lower() not in ports)


def start(text: str, top: str = "biquad", inner: bool = True) -> str:
    """The whole nodeset for a netlist of top, schematic or extracted, its inner nodes named
    as ngspice names them under XDUT. inner adds the thermal node inside each kit npn13G2."""
    cells = spice.parse(text)
    hbts = [h for h in spice.flatten(cells, top) if not h.dummy]
    if not hbts:
        raise spice.NetlistError(f"no npn13G2 below {top} to start")
    thermal = [f"v({node})=0" for node in thermal_nodes(hbts)] if inner else []
    vcas = [f"v({n})={VCAS_AT:.2f}" for n in sorted(nets(cells, top)) if VCAS_NET.match(n)]
    nodeset = " ".join([NODESET, hbt_start(hbts)] + thermal + vcas)

    absent = absent_from(nodeset, known(cells, top, inner))
    if absent:
        raise spice.NetlistError(f"the start names {len(absent)} node(s) that {top} lacks, "
                                 f"first {absent[0]}")
    return nodeset


def thermal_nodes(hbts) -> list[str]:
    return [f"{spice.TOP}.{h.name}.{THERMAL}" for h in hbts]


def nets(cells, top: str) -> set[str]:
    """Every net of a kit device or capacitor below top, as ngspice names it under XDUT; a
    port of the top is the bench's net of the same name."""
    found = set()
    for _, net, number, tokens in spice.walk(cells, top):
        if tokens[0][0].lower() == "x":
            nodes = spice.instance(number, tokens)[0]
        else:
            nodes = [n.lower() for n in tokens[1:3]]
        found.update(net(n) for n in nodes)
    return found


def known(cells, top: str, inner: bool) -> set[str]:
    """Every node that a start may name for the netlist of top; without inner, no node
    inside a kit device."""
    found = nets(cells, top) | set(cells[top.lower()].ports)
    if inner:
        found |= set(thermal_nodes(spice.flatten(cells, top)))
    return found


def absent_from(nodeset: str, nodes: set[str]) -> list[str]:
    """The nodes that a nodeset names and `nodes` lacks, in the nodeset's order."""
    named = []
    for term in nodeset.split():
        match = TERM.fullmatch(term)
        if not match:
            raise spice.NetlistError(f"nodeset term {term!r} is not v(node)=level")
        named.append(match.group(1).lower())
    return [node for node in named if node not in nodes]


def missing(nodeset: str, text: str, top: str = "biquad", inner: bool = True) -> list[str]:
    """The nodes that a nodeset names and the netlist of top lacks, in the nodeset's order.
    Without inner, a kit device's own nodes count as lacking."""
    return absent_from(nodeset, known(spice.parse(text), top, inner))


def ib_per_kelvin(section: str) -> float:
    """The PTAT bias law of IB1 as A/K: IB = (k/q) T x 4 gm / ratio / ideality."""
    return design.bias(section, 0.0) / (design.T0)


def tuning_range(limits: Path = LIMITS) -> dict:
    """The ends of the tuning range in MHz from the rows tune_f0_low and tune_f0_high, and
    the search that finds each end's k from eq. (8)'s f0 at k = 1."""
    rows = {r["name"]: r for r in tomllib.loads(limits.read_text()).get("spec", [])}
    try:
        low, high = float(rows["tune_f0_low"]["max"]), float(rows["tune_f0_high"]["min"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{limits.name}: no tuning range in tune_f0_low's max and "
                         f"tune_f0_high's min ({error})") from None
    if not 0 < low < high:
        raise ValueError(f"{limits.name}: tuning range {low} to {high} MHz is empty")
    f0 = design.f0() / 1e6
    return dict(f0_low=f"{low:g}", f0_high=f"{high:g}", k_low_start=f"{low / f0:.4g}",
                k_high_start=f"{high / f0:.4g}", search=RANGE_SEARCH, tolerance=RANGE_TOL,
                list_points=RANGE_POINTS)


def decks(nodeset: str) -> dict[str, dict]:
    """Each deck's values; the biquad's decks start from `nodeset`."""
    if not nodeset or not nodeset.strip():
        raise ValueError("the biquad's decks need a start")
    biquad = dict(vcm=VCM, rshunt=RSHUNT, newton_first=NEWTON_FIRST, nodeset=nodeset,
                  points=POINTS)
    supply = biquad | dict(ripple=RIPPLE, norton=NORTON, open=OPEN)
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
        "psrr": supply,
        "psrr_tune": supply | tuning_range(),
        "hp": biquad | dict(hp_at=HP_AT),
        "bs": biquad | dict(notch_points=NOTCH_POINTS, notch_from=f"{design.f0() / 2:.6g}",
                            notch_to=f"{design.f0() * 2:.6g}"),
        "ap": biquad | dict(ap_points=AP_POINTS),
        "bias_gain": biquad,
        "noise": biquad | dict(noise_from=NOISE_FROM, noise_to=NOISE_TO),
        "thd": biquad | dict(thd_peak=THD_PEAK, thd_at=f"{THD_AT:g}", periods=THD_PERIODS,
                             period=f"{1 / THD_AT:g}", step=f"{1 / THD_AT / THD_STEPS:g}",
                             harmonics=HARMONICS, k_low=K_LOW),
    }


def render(template: str, values: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(f"{template}.sp.j2").render(**values)


def write_all(out: Path, nodeset: str) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, values in decks(nodeset).items():
        path = out / f"{name}.sp"
        path.write_text(render(name, values))
        written.append(path)
    return written


# ------------------------------------------------------------------------------------------
# The five responses and four bias gains as tables, for the studies and the datasheet
# ------------------------------------------------------------------------------------------
# sweep -> the sources driven with 1 A
BODE_RESPONSES = {"lp": ("iin2",), "bp": ("iin3",), "hp": ("iin1",), "bs": ("iin1", "iin2"),
                  "ap": ("iin1", "iin2", "iin3")}
BODE_BIAS      = {f"ib{n}": (f"iacb{n}",) for n in range(1, 5)}


def bode(nodeset: str, points: int, generator: str) -> str:
    """The deck bode.sp.j2: each sweep of BODE_RESPONSES and BODE_BIAS into its own table."""
    sweeps = list(BODE_RESPONSES.items()) + list(BODE_BIAS.items())
    sources = list(dict.fromkeys(source for _, names in sweeps for source in names))
    values = decks(nodeset)["bp"] | dict(sweeps=sweeps, bode_points=points,
                                         all_sources=sources, generator=generator)
    return render("bode", values)


def study_config(name: str, decks: Mapping[str, Path], generator: str) -> str:
    """A signoff configuration that runs a study's decks on the biquad of
    signoff/biquad.toml, a bench each by name."""
    cells = [c for c in tomllib.loads(CONFIG.read_text()).get("cell", [])
             if c.get("name") == "biquad"]
    if len(cells) != 1 or not all(isinstance(v, str) for v in cells[0].values()):
        raise ValueError(f"{CONFIG.name} holds no single biquad cell of plain strings")
    if not decks:
        raise ValueError(f"study {name} has no deck")
    lines = [f"# generated by {generator}: its decks on the biquad",
             'include = "signoff/biquad.limits.toml"', f'name = "{name}"', "", "[[cell]]"]
    lines += [f'{key} = "{value}"' for key, value in cells[0].items()]
    for bench, path in decks.items():
        deck = path.resolve().relative_to(ROOT) if path.is_absolute() else path
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', 'cell = "biquad"']
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Write the bench decks into build/benches.")
    parser.add_argument("netlist", type=Path,
                        help="the biquad netlist that signoff runs the decks on")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "benches")
    parser.add_argument("--schematic", action="store_true",
                        help="decks for signoff sim --schematic, on a schematic netlist")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        # On an extracted netlist signoff renames every dotted node below XDUT to the flat
        # form, a node inside a kit device too, so that start names nets alone.
        nodeset = start(text, inner=args.schematic)
    except (OSError, spice.NetlistError) as error:
        print(f"benches: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for path in write_all(args.out, nodeset):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
