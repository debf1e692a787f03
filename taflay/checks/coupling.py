# ==========================================================================================
# taflay/checks/coupling.py: wiring capacitance of chosen nets, to VDD and in total
# ==========================================================================================
from __future__ import annotations

import re
import sys
from pathlib import Path

from taflay.netlist import spice

SUPPLY = "vdd"
PREFIX = f"{spice.TOP}."
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class CouplingError(Exception):
    """A netlist or a net that gives no capacitance figure."""


def value(text: str, number: int) -> float:
    """A capacitor's value in farads from a SPICE number with an optional scale."""
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"line {number}: capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def capacitors(text: str, top: str) -> dict[tuple[str, str], float]:
    """Every capacitor below top summed by the pair of nets it joins, named as under the
    top (a port by its name, an inner net by its path, x1.x2_vbp)."""
    try:
        cells = spice.parse(text)
        elements = list(spice.walk(cells, top))
    except spice.NetlistError as error:
        raise CouplingError(str(error)) from None
    pairs: dict[tuple[str, str], float] = {}
    for _, net, number, tokens in elements:
        if tokens[0][0].lower() != "c":
            continue
        fields = [t for t in tokens[1:] if "=" not in t]
        if len(fields) != 3:
            raise CouplingError(f"line {number}: capacitor {tokens[0]} is not 'C a b value'")
        a, b = (net(n.lower()).removeprefix(PREFIX) for n in fields[:2])
        farads = value(fields[2], number)
        if a != b:
            key = (min(a, b), max(a, b))
            pairs[key] = pairs.get(key, 0.0) + farads
    if not pairs:
        raise CouplingError(f"no capacitor between two nets below {top}")
    return pairs


def table(pairs: dict[tuple[str, str], float], nets: list[str]) -> list[tuple[str, float, float]]:
    """(net, to VDD, total) in farads for each of nets."""
    rows = []
    for name in (n.lower() for n in nets):
        touching = {k: c for k, c in pairs.items() if name in k}
        if not touching:
            raise CouplingError(f"net {name} has no capacitor in the netlist")
        supply = sum(c for k, c in touching.items() if SUPPLY in k)
        rows.append((name, supply, sum(touching.values())))
    return rows


def total(pairs: dict[tuple[str, str], float]) -> float:
    return sum(pairs.values())


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: python -m taflay.checks.coupling NETLIST TOP NET...", file=sys.stderr)
        return 2
    path, top, nets = Path(argv[0]), argv[1], argv[2:]
    try:
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CouplingError(f"cannot read {path}: {error.__class__.__name__}") from None
        pairs = capacitors(text, top)
        rows = table(pairs, nets)
    except CouplingError as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return 1
    print(f"coupling: {top} wiring {total(pairs) * 1e15:.2f} fF in all")
    print(f"{'net':<16} {'to VDD fF':>10} {'total fF':>10}")
    for name, supply, whole in rows:
        print(f"{name:<16} {supply * 1e15:>10.2f} {whole * 1e15:>10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
