# ==========================================================================================
# taflay/topology.py: the biquad's node table solved against eqs. (2) to (7)
# ==========================================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from typing import Callable, Mapping

import numpy as np

from taflay.design import C1, C2, G1, G2, GM1, GM2, GM3, GM4, f0
from taflay.netlist import spice

# Small-signal ground. VCM and VSS carry no signal, so a control or reference on them is zero.
REFERENCES = ("VCM", "VSS")
SENSES = ("into", "out")
TOLERANCE = 1e-9


class TopologyError(ValueError):
    """A node table, value or drive that has no defined small-signal solution."""


# ------------------------------------------------------------------------------------------
# Table entries
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Output:
    """One transconductor output: sign x gm x (v(plus) - v(minus)) injected into node."""
    name: str
    node: str
    sign: int
    gm: str
    plus: str
    minus: str


@dataclass(frozen=True)
class Passive:
    """A capacitor or a resistor (given as its conductance) from node to a reference."""
    name: str
    kind: str
    node: str
    reference: str


@dataclass(frozen=True)
class Input:
    name: str
    node: str


@dataclass(frozen=True)
class Pin:
    """The output pin, held at VCM by its load; source injects into the pin's net."""
    name: str
    source: Output
    sense: str


@dataclass(frozen=True)
class Table:
    nodes: tuple[str, ...]
    outputs: tuple[Output, ...]
    passives: tuple[Passive, ...]
    inputs: tuple[Input, ...]
    pin: Pin


# ------------------------------------------------------------------------------------------
# The biquad
# ------------------------------------------------------------------------------------------
# The z2- output injects -gm3 v(N3) into the load net, out of the pin, so the current counted
# into the pin is +gm3 v(N3).
TABLE = Table(
    nodes=("N1", "N2", "N3", "N4"),
    outputs=(
        Output("VDTA1 z+",  "N1", +1, "gm1", "VCM", "N2"),
        Output("VDTA1 x-",  "N3", -1, "gm2", "N1",  "VCM"),
        Output("VDTA2 z+",  "N4", +1, "gm3", "N3",  "VCM"),
        Output("VDTA2 z1-", "N2", -1, "gm3", "N3",  "VCM"),
        Output("VDTA2 x+",  "N1", +1, "gm4", "N4",  "VCM"),
    ),
    passives=(
        Passive("C1", "capacitor",   "N1", "VSS"),
        Passive("C2", "capacitor",   "N2", "VSS"),
        Passive("G1", "conductance", "N3", "VCM"),
        Passive("G2", "conductance", "N4", "VCM"),
    ),
    inputs=(
        Input("IN1", "N3"),
        Input("IN2", "N2"),
        Input("IN3", "N4"),
    ),
    pin=Pin("IOUT", Output("VDTA2 z2-", "IOUT", -1, "gm3", "N3", "VCM"), "into"),
)

DESIGN = {
    "gm1": GM1,
    "gm2": GM2,
    "gm3": GM3,
    "gm4": GM4,
    "G1":  G1,
    "G2":  G2,
    "C1":  C1,
    "C2":  C2,
}


# ------------------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------------------
def _finite(name: str, value) -> complex:
    if isinstance(value, bool) or not isinstance(value, (int, float, complex, np.number)):
        raise TopologyError(f"{name} must be a number, got {value!r}")
    if not np.isfinite(value):
        raise TopologyError(f"{name} must be finite, got {value!r}")
    return complex(value)


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TopologyError(f"{name} must be a real number, got {value!r}")
    if not math.isfinite(value):
        raise TopologyError(f"{name} must be finite, got {value!r}")
    if value <= 0:
        raise TopologyError(f"{name} must be positive, got {value!r}")
    return float(value)


def check_values(values: Mapping[str, float]) -> dict[str, float]:
    unknown = sorted(set(values) - set(DESIGN))
    if unknown:
        raise TopologyError(f"unknown value {unknown[0]!r}; values are {', '.join(DESIGN)}")
    missing = [name for name in DESIGN if name not in values]
    if missing:
        raise TopologyError(f"value {missing[0]!r} is missing")
    return {name: _positive(name, values[name]) for name in DESIGN}


def check_table(table: Table) -> None:
    nodes = set(table.nodes)
    controls = nodes | set(REFERENCES)

    def known(where: str, node: str, allowed: set[str]) -> None:
        if node not in allowed:
            raise TopologyError(f"{where} names unknown node {node!r}; "
                                f"nodes are {', '.join(sorted(allowed))}")

    for output in table.outputs:
        known(output.name, output.node, nodes)
        known(output.name, output.plus, controls)
        known(output.name, output.minus, controls)
    source = table.pin.source
    if source.node != table.pin.name:
        raise TopologyError(f"{source.name} drives {source.node!r}, not the pin "
                            f"{table.pin.name!r}")
    known(source.name, source.plus, controls)
    known(source.name, source.minus, controls)

    for output in table.outputs + (source,):
        if output.sign not in (-1, +1):
            raise TopologyError(f"{output.name} sign must be +1 or -1, got {output.sign!r}")
        if output.gm not in DESIGN or not output.gm.startswith("gm"):
            raise TopologyError(f"{output.name} names unknown transconductance {output.gm!r}")

    for passive in table.passives:
        known(passive.name, passive.node, nodes)
        known(passive.name, passive.reference, set(REFERENCES))
        if passive.name not in DESIGN or passive.kind not in ("capacitor", "conductance"):
            raise TopologyError(f"{passive.name} is not a known capacitor or conductance")
    for entry in table.inputs:
        known(entry.name, entry.node, nodes)

    if table.pin.sense not in SENSES:
        raise TopologyError(f"{table.pin.name} sense must be one of {', '.join(SENSES)}, "
                            f"got {table.pin.sense!r}")

    grounded = {passive.node for passive in table.passives}
    for node in table.nodes:
        if node not in grounded:
            raise TopologyError(f"node {node} has no passive element to VSS or VCM, so the "
                                f"table leaves it without a path to ground")


# ------------------------------------------------------------------------------------------
# Nodal solve
# ------------------------------------------------------------------------------------------
def check_strays(strays: Mapping[tuple[str, str], float], table: Table = TABLE) -> dict:
    """Stray capacitors in F: (node, node) between two nodes, (node, reference) to ground."""
    out = {}
    for key, value in strays.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise TopologyError(f"a stray is named by two nets, got {key!r}")
        inner = [n for n in key if n in table.nodes]
        outer = [n for n in key if n not in table.nodes]
        if not inner or any(n not in REFERENCES for n in outer) or key[0] == key[1]:
            raise TopologyError(f"stray {key[0]}-{key[1]} joins no node of "
                                f"{', '.join(table.nodes)} to another node or a reference")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                not math.isfinite(value) or value < 0:
            raise TopologyError(f"stray {key[0]}-{key[1]} must be a capacitance of 0 F or "
                                f"more, got {value!r}")
        out[key] = float(value)
    return out


def solve(frequency: float, currents: Mapping[str, complex], table: Table = TABLE,
          values: Mapping[str, float] = DESIGN,
          loads: Mapping[str, float] | None = None,
          strays: Mapping[tuple[str, str], float] | None = None) -> complex:
    """The complex I(IOUT) in A at frequency in Hz, counted as the pin's sense says. loads
    are conductances in S from a node to small-signal ground, such as a bench's source;
    strays are capacitors as check_strays() takes them."""
    names = {entry.name: entry.node for entry in table.inputs}
    for name in currents:
        if name not in names:
            raise TopologyError(f"unknown input {name!r}; inputs are {', '.join(names)}")
    injected: dict[str, complex] = {}
    for name, current in currents.items():
        injected[names[name]] = injected.get(names[name], 0) + _finite(name, current)
    return solve_nodes(frequency, injected, table, values, loads, strays)


def solve_nodes(frequency: float, injected: Mapping[str, complex], table: Table = TABLE,
                values: Mapping[str, float] = DESIGN,
                loads: Mapping[str, float] | None = None,
                strays: Mapping[tuple[str, str], float] | None = None) -> complex:
    """solve() with the currents injected into nodes of the table by name."""
    level = levels(frequency, injected, table, values, loads, strays)
    values = check_values(values)

    # The source injects into the load net, which is current out of the pin.
    source = table.pin.source
    control = level.get(source.plus, 0) - level.get(source.minus, 0)
    sourced = source.sign * values[source.gm] * control
    current = -sourced if table.pin.sense == "into" else sourced
    if not np.isfinite(current):
        raise TopologyError(f"{table.pin.name} is not finite at {frequency:g} Hz")
    return complex(current)


def levels(frequency: float, injected: Mapping[str, complex], table: Table = TABLE,
           values: Mapping[str, float] = DESIGN,
           loads: Mapping[str, float] | None = None,
           strays: Mapping[tuple[str, str], float] | None = None) -> dict[str, complex]:
    """The complex voltage of every node of the table, in V over VCM, for currents injected
    into nodes by name."""
    frequency = _positive("frequency", frequency)
    values = check_values(values)
    check_table(table)
    strays = check_strays(strays or {}, table)
    loads = dict(loads or {})
    for node, conductance in loads.items():
        if node not in table.nodes:
            raise TopologyError(f"load on unknown node {node!r}; nodes are "
                                f"{', '.join(table.nodes)}")
        _positive(f"load on {node}", conductance)
    for node in injected:
        if node not in table.nodes:
            raise TopologyError(f"current into unknown node {node!r}; nodes are "
                                f"{', '.join(table.nodes)}")
    s = 2j * math.pi * frequency
    index = {node: number for number, node in enumerate(table.nodes)}

    # admittance matrix
    matrix = np.zeros((len(index), len(index)), dtype=complex)
    for passive in table.passives:
        value = values[passive.name]
        admittance = s * value if passive.kind == "capacitor" else value
        matrix[index[passive.node], index[passive.node]] += admittance
    for node, conductance in loads.items():
        matrix[index[node], index[node]] += conductance
    for (a, b), capacitance in strays.items():
        ends = [index[n] for n in (a, b) if n in index]
        for i in ends:
            matrix[i, i] += s * capacitance
        if len(ends) == 2:
            matrix[ends[0], ends[1]] -= s * capacitance
            matrix[ends[1], ends[0]] -= s * capacitance
    for output in table.outputs:
        gm = output.sign * values[output.gm]
        row = index[output.node]
        if output.plus in index:
            matrix[row, index[output.plus]] -= gm
        if output.minus in index:
            matrix[row, index[output.minus]] += gm

    # injected currents
    drive = np.zeros(len(index), dtype=complex)
    for node, current in injected.items():
        drive[index[node]] += _finite(node, current)

    # The design table stays below 1e7 from 1 mHz to 1 THz.
    if np.linalg.cond(matrix) > 1e12:
        raise TopologyError(f"the nodal matrix at {frequency:g} Hz is singular; a node of "
                            f"{', '.join(table.nodes)} has no defined voltage")
    voltages = np.linalg.solve(matrix, drive)
    return {node: complex(voltages[number]) for node, number in index.items()}


# ------------------------------------------------------------------------------------------
# Eqs. (2) to (7)
# ------------------------------------------------------------------------------------------
def _terms(s: complex, values: Mapping[str, float]) -> tuple[complex, complex, complex]:
    """The s^2, s and constant terms of the numerators of eqs. (2) to (6)."""
    gm1, gm2, gm3, gm4 = (values[name] for name in ("gm1", "gm2", "gm3", "gm4"))
    c1, c2, g2 = values["C1"], values["C2"], values["G2"]
    return s**2 * c1 * c2 * g2 * gm3, -s * c2 * gm2 * gm3 * gm4, g2 * gm1 * gm2 * gm3


def denominator(s: complex, values: Mapping[str, float]) -> complex:
    """Eq. (7)."""
    gm1, gm2, gm3, gm4 = (values[name] for name in ("gm1", "gm2", "gm3", "gm4"))
    c1, c2, g1, g2 = values["C1"], values["C2"], values["G1"], values["G2"]
    return s**2 * c1 * c2 * g2 * g1 + s * c2 * gm2 * gm3 * gm4 + g2 * gm1 * gm2 * gm3


def lowpass(s: complex, values: Mapping[str, float]) -> complex:
    """Eq. (2), IOUT/IN2."""
    square, linear, constant = _terms(s, values)
    return constant / denominator(s, values)


def bandpass(s: complex, values: Mapping[str, float]) -> complex:
    """Eq. (3), IOUT/IN3, inverting."""
    square, linear, constant = _terms(s, values)
    return linear / denominator(s, values)


def highpass(s: complex, values: Mapping[str, float]) -> complex:
    """Eq. (4), IOUT/IN1."""
    square, linear, constant = _terms(s, values)
    return square / denominator(s, values)


def bandstop(s: complex, values: Mapping[str, float]) -> complex:
    """Eq. (5), IOUT/(IN1 + IN2)."""
    square, linear, constant = _terms(s, values)
    return (square + constant) / denominator(s, values)


def allpass(s: complex, values: Mapping[str, float]) -> complex:
    """Eq. (6), IOUT/(IN1 + IN2 + IN3)."""
    square, linear, constant = _terms(s, values)
    return (square + linear + constant) / denominator(s, values)


# Each response drives its inputs with the same unit current.
Equation = Callable[[complex, Mapping[str, float]], complex]
RESPONSES: dict[str, tuple[tuple[str, ...], Equation]] = {
    "LP":  (("IN2",),               lowpass),
    "iBP": (("IN3",),               bandpass),
    "HP":  (("IN1",),               highpass),
    "BS":  (("IN1", "IN2"),         bandstop),
    "AP":  (("IN1", "IN2", "IN3"),  allpass),
}


# ------------------------------------------------------------------------------------------
# f0 and Q as the bp bench measures them
# ------------------------------------------------------------------------------------------
def bandpass_f0_q(values: Mapping[str, float] = DESIGN,
                  strays: Mapping[tuple[str, str], float] | None = None) -> tuple[float, float]:
    """f0 = sqrt(fl fu) and Q = f0 / (fu - fl) of |I(IOUT) / I(IN3)|, fl and fu its -3 dB
    crossings about the peak, in Hz."""
    from scipy.optimize import brentq, minimize_scalar

    values = check_values(values)
    centre = f0(values["gm1"], values["gm2"], values["C1"], values["C2"])

    def gain(log_f: float) -> float:
        return abs(solve(10 ** log_f, {"IN3": 1.0}, TABLE, values, strays=strays))

    lo, hi = math.log10(centre) - 1.5, math.log10(centre) + 1.5
    grid = np.linspace(lo, hi, 301)
    top = int(np.argmax([gain(x) for x in grid]))
    if top in (0, len(grid) - 1):
        raise TopologyError("the band-pass peak lies outside a decade and a half of eq. (8)")
    peak = minimize_scalar(lambda x: -gain(x), bounds=(grid[top - 1], grid[top + 1]),
                           method="bounded", options={"xatol": 1e-10})
    level = gain(peak.x) / math.sqrt(2)
    fl = 10 ** brentq(lambda x: gain(x) - level, lo, peak.x, xtol=1e-12)
    fu = 10 ** brentq(lambda x: gain(x) - level, peak.x, hi, xtol=1e-12)
    return math.sqrt(fl * fu), math.sqrt(fl * fu) / (fu - fl)


# ------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------
def frequencies(values: Mapping[str, float] = DESIGN) -> tuple[float, ...]:
    """10 kHz, f0/3, f0, 3 f0 and 20 MHz, f0 from eq. (8)."""
    values = check_values(values)
    center = f0(values["gm1"], values["gm2"], values["C1"], values["C2"])
    return (10e3, center / 3, center, 3 * center, 20e6)


def compare(table: Table = TABLE, values: Mapping[str, float] = DESIGN,
            points: tuple[float, ...] | None = None) -> dict[str, np.ndarray]:
    """Solve over equation, complex, for every response at every frequency."""
    values = check_values(values)
    points = frequencies(values) if points is None else points
    center = f0(values["gm1"], values["gm2"], values["C1"], values["C2"])
    ratios = {}
    for response, (inputs, equation) in RESPONSES.items():
        ratio = []
        for frequency in points:
            # Eq. (5) is zero at f0 for any values, so its ratio there is rounding over
            # rounding. notch() checks that point instead.
            if response == "BS" and math.isclose(frequency, center, rel_tol=1e-6):
                continue
            current = solve(frequency, {name: 1.0 for name in inputs}, table, values)
            ratio.append(current / equation(2j * math.pi * frequency, values))
        ratios[response] = np.array(ratio)
    return ratios


def notch(table: Table = TABLE, values: Mapping[str, float] = DESIGN) -> float:
    """|I(IOUT)| for IN1 + IN2 at f0 of eq. (8), over |I(IOUT)| for IN1 alone there."""
    values = check_values(values)
    center = f0(values["gm1"], values["gm2"], values["C1"], values["C2"])
    bandstop = solve(center, {"IN1": 1.0, "IN2": 1.0}, table, values)
    highpass = solve(center, {"IN1": 1.0}, table, values)
    return abs(bandstop) / abs(highpass)


def passes(ratios: np.ndarray, tolerance: float = TOLERANCE) -> bool:
    """Every ratio is +1: real part within tolerance of 1, imaginary part within tolerance."""
    ratios = np.asarray(ratios)
    return bool(np.all(np.abs(ratios.real - 1) <= tolerance)
                and np.all(np.abs(ratios.imag) <= tolerance))


def magnitude_passes(ratios: np.ndarray, tolerance: float = TOLERANCE) -> bool:
    """|solve| equals |equation| within tolerance, whatever the phase."""
    return bool(np.all(np.abs(np.abs(np.asarray(ratios)) - 1) <= tolerance))


def table_passes(table: Table = TABLE, values: Mapping[str, float] = DESIGN) -> bool:
    return (all(passes(ratios) for ratios in compare(table, values).values())
            and notch(table, values) <= TOLERANCE)


# ------------------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------------------
def flipped(name: str, table: Table = TABLE) -> Table:
    """The table with the sign of one transconductor output, the pin's included, negated."""
    if name == table.pin.source.name:
        source = replace(table.pin.source, sign=-table.pin.source.sign)
        return replace(table, pin=replace(table.pin, source=source))
    names = [output.name for output in table.outputs]
    if name not in names:
        raise TopologyError(f"unknown output {name!r}; outputs are "
                            f"{', '.join(names + [table.pin.source.name])}")
    outputs = tuple(replace(output, sign=-output.sign) if output.name == name else output
                    for output in table.outputs)
    return replace(table, outputs=outputs)


def sensed(sense: str, table: Table = TABLE) -> Table:
    """The table with I(IOUT) counted into or out of the pin."""
    if sense not in SENSES:
        raise TopologyError(f"sense must be one of {', '.join(SENSES)}, got {sense!r}")
    return replace(table, pin=replace(table.pin, sense=sense))


def output_names(table: Table = TABLE) -> tuple[str, ...]:
    return tuple(output.name for output in table.outputs) + (table.pin.source.name,)


# ------------------------------------------------------------------------------------------
# The table that a schematic wires
# ------------------------------------------------------------------------------------------
# An OTA cell's output pins: OP injects +gm (vINP - vINN) into its net, the others sink it.
OTA_OUTPUTS = {"op": +1, "on": -1, "on1": -1, "on2": -1}
# biquad net -> node of the table; an output on VDD is one the filter does not use
SCHEMATIC_NODES = {"n1": "N1", "in2": "N2", "in1": "N3", "in3": "N4", "vcm": "VCM",
                   "vss": "VSS", "iout": "IOUT"}
SCHEMATIC_PASSIVES = {"xr1": ("G1", "conductance"), "xr2": ("G2", "conductance"),
                      "xc1": ("C1", "capacitor"), "xc2": ("C2", "capacitor")}


def from_schematic(text: str, vdtas: Mapping[str, tuple[str, str]],
                   top: str = "biquad") -> Table:
    """The node table wired by a biquad netlist: each VDTA's sections (X1, X2, whose gm
    `vdtas` names) and the passives XR1, XR2, XC1 and XC2 of the top."""
    try:
        cells = spice.parse(text)
    except spice.NetlistError as error:
        raise TopologyError(f"the schematic cannot be read: {error}") from None
    if top not in cells:
        raise TopologyError(f"no .subckt {top} in the schematic")

    def node(net: str, where: str) -> str:
        if net not in SCHEMATIC_NODES:
            raise TopologyError(f"{where} is on net {net!r}, which is no node of the table")
        return SCHEMATIC_NODES[net]

    outputs, passives, pin = [], [], None
    for number, tokens in cells[top].instances:
        nodes, model = spice.instance(number, tokens)
        name = tokens[0].lower()
        if model in vdtas:
            vdta = cells[model]
            nets = dict(zip(vdta.ports, nodes))
            for inner_number, inner in vdta.instances:
                pins, cell = spice.instance(inner_number, inner)
                index = inner[0].lower()
                if index not in ("x1", "x2") or cell not in cells:
                    continue
                gm = vdtas[model][int(index[1]) - 1]
                wires = {p: nets.get(n, "") for p, n in zip(cells[cell].ports, pins)}
                where = f"{name}.{index}"
                plus, minus = node(wires["inp"], where), node(wires["inn"], where)
                for port, sign in OTA_OUTPUTS.items():
                    if port not in wires or wires[port] == "vdd":
                        continue
                    output = Output(f"{where}.{port}", node(wires[port], where), sign, gm,
                                    plus, minus)
                    if output.node == "IOUT":
                        if pin is not None:
                            raise TopologyError(f"two outputs drive IOUT: {output.name}")
                        pin = Pin("IOUT", output, "into")
                    else:
                        outputs.append(output)
        elif name in SCHEMATIC_PASSIVES:
            value, kind = SCHEMATIC_PASSIVES[name]
            ends = [node(n, name) for n in nodes[:2]]
            inner = [n for n in ends if n not in REFERENCES]
            reference = [n for n in ends if n in REFERENCES]
            if len(inner) != 1 or len(reference) != 1:
                raise TopologyError(f"{name} joins {ends[0]} and {ends[1]}, not a node and "
                                    f"a reference")
            passives.append(Passive(value, kind, inner[0], reference[0]))
    if pin is None:
        raise TopologyError("no output drives IOUT")
    inputs = tuple(Input(p.upper(), node(p, p.upper())) for p in ("in1", "in2", "in3"))
    return Table(nodes=TABLE.nodes, outputs=tuple(outputs), passives=tuple(passives),
                 inputs=inputs, pin=pin)
