# ==========================================================================================
# taflay/noise.py: the biquad's output noise as a closed sum
# ==========================================================================================
"""Each source's spectral density times its transfer to I(IOUT) from the node table of
taflay/topology.py, integrated over the noise band. The sources are the collector shot
noise of every active HBT and the thermal noise of R1 and R2; the MOS devices are left out."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np

from taflay import design, topology

CHARGE    = 1.602176634e-19   # C
BOLTZMANN = 1.380649e-23      # J/K
BAND      = (10e3, 10e6)      # Hz
POINTS    = 200               # a decade, trapezoids in linear frequency


class NoiseError(ValueError):
    """A source, band or temperature that gives no defined noise sum."""


# ------------------------------------------------------------------------------------------
# The pairs
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pair:
    """One npn13G2 pair and the outputs of the node table that its collectors drive. OP
    (sign +1) is side 2's collector and ON side 1's; a side with no output is on VDD."""
    name: str
    outputs: tuple[str, ...]


PAIRS = (
    Pair("VDTA1 gm1",   ("VDTA1 z+",)),
    Pair("VDTA1 gm2",   ("VDTA1 x-",)),
    Pair("VDTA2 gm3 A", ("VDTA2 z+", "VDTA2 z1-")),
    Pair("VDTA2 gm3 B", ("VDTA2 z2-",)),
    Pair("VDTA2 gm4",   ("VDTA2 x+",)),
)


@dataclass(frozen=True)
class Sides:
    """A pair's section and the node of each side's collector, None for one on VDD."""
    section: str
    side1: str | None
    side2: str | None


def sides(pair: Pair, table: topology.Table = topology.TABLE) -> Sides:
    found = {output.name: output for output in table.outputs + (table.pin.source,)}
    nodes: dict[int, str] = {}
    sections = set()
    for name in pair.outputs:
        if name not in found:
            raise NoiseError(f"{pair.name}: the node table has no output {name!r}")
        output = found[name]
        side = 2 if output.sign > 0 else 1
        if side in nodes:
            raise NoiseError(f"{pair.name}: two outputs on side {side}")
        nodes[side] = output.node
        sections.add(output.gm)
    if len(sections) != 1:
        raise NoiseError(f"{pair.name}: outputs of more than one section")
    return Sides(sections.pop(), nodes.get(1), nodes.get(2))


def collector_currents(temp_c: float = 27.0) -> dict[str, float]:
    """IC of one side of each pair, IT/2 of its section with the tail raised by 1/IDEALITY."""
    out = {}
    for pair in PAIRS:
        section = sides(pair).section
        out[pair.name] = design.bias(section, temp_c) * design.ratio(section) / 2
    return out


# ------------------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------------------
def transfers(frequency: float, table: topology.Table = topology.TABLE,
              values: Mapping[str, float] = topology.DESIGN) -> dict[str, complex]:
    """I(IOUT), counted as the pin's sense says, for 1 A injected into each node and into
    the pin's own net."""
    out = {}
    for node in table.nodes:
        out[node] = topology.solve_nodes(frequency, {node: 1.0}, table, values)
    # current injected into the pin's net leaves through the pin
    out[table.pin.name] = -1.0 if table.pin.sense == "into" else 1.0
    return out


# ------------------------------------------------------------------------------------------
# The sum
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Sum:
    """rms output noise currents in A over the band, each source by name."""
    sources: dict[str, float]
    hbt: float
    resistors: float

    @property
    def total(self) -> float:
        return math.hypot(self.hbt, self.resistors)


def _band(band: tuple[float, float]) -> tuple[float, float]:
    start, stop = band
    if not (isinstance(start, (int, float)) and isinstance(stop, (int, float))
            and math.isfinite(start) and math.isfinite(stop) and 0 < start < stop):
        raise NoiseError(f"the band must run from a positive frequency up, got {band!r}")
    return float(start), float(stop)


def hand_sum(temp_c: float = 27.0, currents: Mapping[str, float] | None = None,
             table: topology.Table = topology.TABLE,
             values: Mapping[str, float] = topology.DESIGN,
             band: tuple[float, float] = BAND, points: int = POINTS) -> Sum:
    """The rms of each source at IOUT over the band. A side's shot noise 2 q IC reaches its
    own collector and the other side's as halves of opposite sign, since the tail holds the
    pair's sum; the pair gives q IC |T1 - T2|^2. R1 and R2 give 4 k T G |T|^2 at IN1 and IN3."""
    kelvin = temp_c + design.T0
    if not (isinstance(temp_c, (int, float)) and math.isfinite(temp_c) and kelvin > 0):
        raise NoiseError(f"temperature {temp_c!r} C is not a temperature")
    start, stop = _band(band)
    if not isinstance(points, int) or points < 10:
        raise NoiseError(f"at least 10 points a decade, got {points!r}")
    currents = dict(collector_currents(temp_c) if currents is None else currents)
    names = [pair.name for pair in PAIRS]
    if sorted(currents) != sorted(names):
        raise NoiseError(f"collector currents must name the pairs {', '.join(names)}, "
                         f"got {', '.join(sorted(currents))}")
    for name, current in currents.items():
        if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
            raise NoiseError(f"{name}: collector current must be positive, got {current!r}")
    values = topology.check_values(values)

    # spectral densities at IOUT on a log grid
    count = int(round(points * math.log10(stop / start))) + 1
    grid = np.logspace(math.log10(start), math.log10(stop), count)
    pairs = {pair.name: sides(pair, table) for pair in PAIRS}
    resistors = [p for p in table.passives if p.kind == "conductance"]
    density = {name: np.zeros(count) for name in list(pairs) + [p.name for p in resistors]}
    for i, frequency in enumerate(grid):
        t = transfers(frequency, table, values)
        for name, s in pairs.items():
            t1 = t[s.side1] if s.side1 else 0
            t2 = t[s.side2] if s.side2 else 0
            density[name][i] = CHARGE * currents[name] * abs(t1 - t2) ** 2
        for passive in resistors:
            density[passive.name][i] = (4 * BOLTZMANN * kelvin * values[passive.name]
                                        * abs(t[passive.node]) ** 2)

    # rms over the band
    rms = {name: math.sqrt(np.trapezoid(d, grid)) for name, d in density.items()}
    hbt = math.sqrt(sum(rms[name] ** 2 for name in pairs))
    resistor = math.sqrt(sum(rms[p.name] ** 2 for p in resistors))
    return Sum(rms, hbt, resistor)
