# ==========================================================================================
# taflay/netlist/spice.py: SPICE subcircuits read and walked below a top
# ==========================================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

TOP      = "xdut"       # the top's instance in every deck
GROUND   = "0"
HBT      = "npn13g2"
HBT_PINS = 4            # c b e bn

# Least count of fields after an element's name, by its first letter
FIELDS = {"r": 3, "c": 3, "l": 3, "v": 2, "i": 2, "d": 3, "b": 3, "e": 3, "g": 3,
          "f": 3, "h": 3, "m": 5, "q": 4, "j": 4, "k": 3}
CARDS  = (".param", ".end")

TOKEN  = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")


class NetlistError(Exception):
    """A netlist that cannot be read into subcircuits."""


@dataclass(frozen=True)
class Hbt:
    name:      str   # below the top, x1.x2.xq1a
    collector: str   # ngspice node names with the top as XDUT
    base:      str
    emitter:   str

    @property
    def dummy(self) -> bool:
        return self.collector == self.base == self.emitter


@dataclass
class Cell:
    name:       str
    ports:      list[str]
    instances:  list[tuple[int, list[str]]]
    capacitors: list[tuple[int, list[str]]] = field(default_factory=list)


# ------------------------------------------------------------------------------------------
# Lines and subcircuits
# ------------------------------------------------------------------------------------------
def statements(text: str) -> list[tuple[int, list[str]]]:
    """Logical lines as (first line number, tokens), comments dropped and '+' lines joined."""
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + line[1:])
        else:
            joined.append((number, line))
    return [(number, TOKEN.findall(re.sub(r"\s*=\s*", "=", line))) for number, line in joined]


def parse(text: str) -> dict[str, Cell]:
    """Every .subckt of a netlist by its lower-case name."""
    cells: dict[str, Cell] = {}
    cell = None
    for number, tokens in statements(text):
        word = tokens[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {cell.name}")
            ports = [t.lower() for t in tokens[1:] if "=" not in t and t.lower() != "params:"]
            if not ports:
                raise NetlistError(f"line {number}: .subckt with no name")
            if ports[0] in cells:
                raise NetlistError(f"line {number}: .subckt {ports[0]} defined twice")
            cell = Cell(ports[0], ports[1:], [])
        elif word == ".ends":
            if cell is None:
                raise NetlistError(f"line {number}: .ends outside any .subckt")
            cells[cell.name] = cell
            cell = None
        elif word.startswith("."):
            if word not in CARDS:
                raise NetlistError(f"line {number}: unexpected card {tokens[0]}")
        elif cell is None:
            raise NetlistError(f"line {number}: element {tokens[0]} outside any .subckt")
        elif word[0] == "x":
            cell.instances.append((number, tokens))
        elif len(tokens) - 1 < FIELDS.get(word[0], math.inf):
            raise NetlistError(f"line {number}: element {tokens[0]} not understood")
        elif word[0] == "c":
            cell.capacitors.append((number, tokens))
    if cell is not None:
        raise NetlistError(f"end of netlist inside .subckt {cell.name}")
    return cells


def instance(number: int, tokens: list[str]) -> tuple[list[str], str]:
    """The nodes and the subckt name of an X line."""
    fields = [t.lower() for t in tokens[1:] if "=" not in t and t.lower() != "params:"]
    if len(fields) < 2:
        raise NetlistError(f"line {number}: instance {tokens[0]} has too few nodes")
    return fields[:-1], fields[-1]


# ------------------------------------------------------------------------------------------
# Below a top
# ------------------------------------------------------------------------------------------
def walk(cells: dict[str, Cell], top: str):
    """(path, net, number, tokens) for every element below top that is no subcircuit of
    the netlist: its kit devices, then its capacitors, depth first in line order. path is
    the prefix below the top (x1.x2.), net names a local node as ngspice names it under
    XDUT."""
    if top.lower() not in cells:
        raise NetlistError(f"no .subckt {top} in the netlist")

    def visit(cell: Cell, path: str, nets: dict[str, str], stack: tuple[str, ...]):
        def net(name: str) -> str:
            if name == GROUND:
                return GROUND
            return nets.get(name, f"{TOP}.{path}{name}")

        for number, tokens in cell.instances:
            nodes, model = instance(number, tokens)
            if model not in cells:
                yield path, net, number, tokens
                continue
            inner = cells[model]
            if model in stack:
                raise NetlistError(f"line {number}: .subckt {model} instantiates itself")
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"line {number}: {tokens[0]} has {len(nodes)} nodes, "
                                   f"{model} has {len(inner.ports)} ports")
            ports = dict(zip(inner.ports, map(net, nodes)))
            yield from visit(inner, path + tokens[0].lower() + ".", ports, stack + (model,))
        for number, tokens in cell.capacitors:
            yield path, net, number, tokens

    root = cells[top.lower()]
    yield from visit(root, "", {port: port for port in root.ports}, (root.name,))


def flatten(cells: dict[str, Cell], top: str) -> list[Hbt]:
    """Every npn13G2 below top, its pins named as ngspice names them under XDUT."""
    hbts: list[Hbt] = []
    for path, net, number, tokens in walk(cells, top):
        if tokens[0][0].lower() != "x":
            continue
        nodes, model = instance(number, tokens)
        if model != HBT:
            continue
        if len(nodes) != HBT_PINS:
            raise NetlistError(f"line {number}: {tokens[0]} has {len(nodes)} nodes, "
                               f"{HBT} has {HBT_PINS}")
        hbts.append(Hbt(path + tokens[0].lower(), net(nodes[0]), net(nodes[1]),
                        net(nodes[2])))
    return hbts
