# ==========================================================================================
# taflay/checks/vce.py: greatest and least VCE of every npn13G2
# ==========================================================================================
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from taflay import benches

ROOT        = Path(__file__).resolve().parents[2]
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"
HBT         = "npn13g2"
HBT_PINS    = 4            # c b e bn
TOP         = "xdut"
GROUND      = "0"
TIMEOUT     = 600          # s, for one operating point
DECK        = "vce.sp"
LOG         = "vce.log"

# The deck's own nets, joined to the top's ports of the same name
NETS = ("IN1", "IN2", "IN3", "IOUT", "IB1", "IB2", "IB3", "IB4", "VCM", "VDD", "VSS")

# Least count of fields after an element's name, by its first letter
FIELDS = {"r": 3, "c": 3, "l": 3, "v": 2, "i": 2, "d": 3, "b": 3, "e": 3, "g": 3,
          "f": 3, "h": 3, "m": 5, "q": 4, "j": 4, "k": 3}
CARDS = (".param", ".end")

TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")
VALUE = re.compile(r"^vce(\d+)\s*=\s*(\S+)", re.MULTILINE)


class VceError(Exception):
    """A netlist, run or result that gives no VCE figure."""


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
# Netlist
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
                raise VceError(f"line {number}: a continuation with no line before it")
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
                raise VceError(f"line {number}: .subckt inside .subckt {cell.name}")
            ports = [t.lower() for t in tokens[1:] if "=" not in t and t.lower() != "params:"]
            if not ports:
                raise VceError(f"line {number}: .subckt with no name")
            if ports[0] in cells:
                raise VceError(f"line {number}: .subckt {ports[0]} defined twice")
            cell = Cell(ports[0], ports[1:], [])
        elif word == ".ends":
            if cell is None:
                raise VceError(f"line {number}: .ends outside any .subckt")
            cells[cell.name] = cell
            cell = None
        elif word.startswith("."):
            if word not in CARDS:
                raise VceError(f"line {number}: unexpected card {tokens[0]}")
        elif cell is None:
            raise VceError(f"line {number}: element {tokens[0]} outside any .subckt")
        elif word[0] == "x":
            cell.instances.append((number, tokens))
        elif len(tokens) - 1 < FIELDS.get(word[0], math.inf):
            raise VceError(f"line {number}: element {tokens[0]} not understood")
        elif word[0] == "c":
            cell.capacitors.append((number, tokens))
    if cell is not None:
        raise VceError(f"end of netlist inside .subckt {cell.name}")
    return cells


def instance(number: int, tokens: list[str]) -> tuple[list[str], str]:
    """The nodes and the subckt name of an X line."""
    fields = [t.lower() for t in tokens[1:] if "=" not in t and t.lower() != "params:"]
    if len(fields) < 2:
        raise VceError(f"line {number}: instance {tokens[0]} has too few nodes")
    return fields[:-1], fields[-1]


def walk(cells: dict[str, Cell], top: str):
    """(path, net, number, tokens) for every element below top that is no subcircuit of
    the netlist: its kit devices, then its capacitors, depth first in line order. path is
    the prefix below the top (x1.x2.), net names a local node as ngspice names it under
    XDUT."""
    if top.lower() not in cells:
        raise VceError(f"no .subckt {top} in the netlist")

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
                raise VceError(f"line {number}: .subckt {model} instantiates itself")
            if len(nodes) != len(inner.ports):
                raise VceError(f"line {number}: {tokens[0]} has {len(nodes)} nodes, "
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
            raise VceError(f"line {number}: {tokens[0]} has {len(nodes)} nodes, "
                           f"{HBT} has {HBT_PINS}")
        hbts.append(Hbt(path + tokens[0].lower(), net(nodes[0]), net(nodes[1]),
                        net(nodes[2])))
    return hbts


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------
def connect(ports: list[str]) -> list[str]:
    """The deck's nets in the order of the top's ports, matched by name."""
    unknown = [p for p in ports if p.upper() not in NETS]
    missing = [n for n in NETS if n.lower() not in ports]
    if unknown:
        raise VceError(f"the top has ports the deck does not drive: {' '.join(unknown)}")
    if missing:
        raise VceError(f"the top lacks ports the deck drives: {' '.join(missing)}")
    return [p.upper() for p in ports]


def probe(node: str) -> str:
    return GROUND if node == GROUND else f"v({node})"


def deck(hbts: list[Hbt], top: str, nets: list[str], header: Path, netlist: Path,
         vdd: float, nodeset: str) -> str:
    """An operating point of top that prints vceN for the Nth of hbts."""
    lines = [
        f"* vce: the operating point of every npn13G2 in {top}",
        f".include {header}",
        f".include {netlist}",
        f".include {BIAS_SOURCE}",
        "",
        f"VDD  VDD  0    {vdd}",
        "VSS  VSS  0    0",
        f"VCM  VCM  0    {benches.VCM}",
        "VOUT IOUT VCM  0",
        "XB   IB1 IB2 IB3 IB4 VDD VSS bias_source",
        f"XDUT {' '.join(nets)} {top}",
        "",
        "* from ngspice's own start the op needs gmin stepping; from this one Newton converges",
        f".options rshunt={benches.RSHUNT}",
        f".nodeset {nodeset}",
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for index, hbt in enumerate(hbts):
        lines.append(f"let vce{index} = {probe(hbt.collector)} - {probe(hbt.emitter)}")
        lines.append(f"print vce{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------
def spiceinit(folder: Path):
    """Give ngspice the kit's OSDI models unless signoff already has."""
    # ngspice reads a .spiceinit in the run folder in place of the one in
    # $SPICE_USERINIT_DIR, where signoff writes its own. A copy would hide signoff's.
    if (folder / ".spiceinit").exists():
        return
    user = os.environ.get("SPICE_USERINIT_DIR")
    if user and (Path(user) / ".spiceinit").exists():
        return
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise VceError("PDK_ROOT is not set, so there is no kit .spiceinit")
    source = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise VceError(f"no kit .spiceinit at {source}")
    shutil.copyfile(source, folder / ".spiceinit")


def simulate(folder: Path, text: str) -> str:
    """Run the deck in folder and return what ngspice printed."""
    (folder / DECK).write_text(text)
    spiceinit(folder)
    try:
        run = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise VceError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise VceError(f"ngspice ran past {TIMEOUT} s") from None
    (folder / LOG).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise VceError(f"ngspice exited with code {run.returncode}, see {folder / LOG}")
    return run.stdout


def values(output: str, hbts: list[Hbt]) -> list[float]:
    """Each HBT's VCE from ngspice's output, in the order of hbts."""
    printed = {int(index): text for index, text in VALUE.findall(output)}
    if not printed:
        raise VceError("the simulation printed no VCE")
    result = []
    for index, hbt in enumerate(hbts):
        try:
            value = float(printed[index])
        except (KeyError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise VceError(f"no VCE for {hbt.name} (nodes {hbt.collector}, {hbt.emitter})")
        result.append(value)
    return result


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise VceError(f"{name} is not set")
    return value


def check(top: str) -> list[str]:
    """The figure and summary lines for top, or VceError."""
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise VceError("SIGNOFF_VDD is not a number") from None
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VceError(f"cannot read the netlist {netlist}: {error.__class__.__name__}") from None

    cells = parse(text)
    hbts = flatten(cells, top)
    active = [hbt for hbt in hbts if not hbt.dummy]
    if not active:
        raise VceError(f"no npn13G2 to check in {top}")
    nets = connect(cells[top.lower()].ports)

    folder.mkdir(parents=True, exist_ok=True)
    start = benches.start(text, top)
    vce = values(simulate(folder, deck(active, top, nets, header, netlist, vdd, start)), active)
    high = max(range(len(vce)), key=vce.__getitem__)
    low = min(range(len(vce)), key=vce.__getitem__)
    return [
        f"vce_max_v = {vce[high]:.4f}",
        f"vce_min_v = {vce[low]:.4f}",
        f"vce: max {vce[high]:.4f} V at {active[high].name}, "
        f"min {vce[low]:.4f} V at {active[low].name}",
        f"vce: checked {len(active)} npn13G2, skipped {len(hbts) - len(active)} dummies",
    ]


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m taflay.checks.vce TOP", file=sys.stderr)
        return 2
    try:
        lines = check(argv[0])
    except VceError as error:
        print(f"vce: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
