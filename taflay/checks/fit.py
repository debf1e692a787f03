# ==========================================================================================
# taflay/checks/fit.py: second-order fit of the biquad's responses against eq. (7)
# ==========================================================================================
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from taflay import benches, design, sizing
from taflay.checks import coupling, vce
from taflay.netlist import spice

ROOT        = Path(__file__).resolve().parents[2]
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"
TIMEOUT     = 600          # s, for the op and the three sweeps
DECK        = "fit.sp"
LOG         = "fit.log"
NETLIST     = "fit.spice"  # the top with its two meters

# Sweep and fit
POINTS      = 50           # a decade
FROM        = 10e3         # Hz, also where G1 and G2 are read
TO          = 100e6        # Hz
BAND        = 2.0          # the fit's band, from f_peak / BAND to BAND f_peak
LEAST       = 10           # points in the band
EVALUATIONS = 400          # at most, a fit
RESIDUAL    = 0.01         # rms of ln |H|, over which a response is no second-order one

# Sections by the net of their signal base; the other base is VCM
COMMON   = "vcm"
SECTIONS = {"in2": "gm1", f"{spice.TOP}.n1": "gm2", "in1": "gm3", "in3": "gm4"}
PAIRS    = {"gm1": 1, "gm2": 1, "gm3": 2, "gm4": 1}

# G1 and G2: a 0 V meter between the pin and the end of its resistor chain. At the op each
# chain carries only the offset, about a millivolt, so the ratio is read from the small
# signal at the sweep's first point instead.
METERS = {"G1": ("in1", "vfit_g1", "fit_g1"),
          "G2": ("in3", "vfit_g2", "fit_g2")}
RESISTORS = ("rppd", "rhigh", "rsil")

# C1 and C2: the drawn units on their nets at one unit simulated alone. The wiring enters
# only eq7w, for information. Its totals count the N1 to IN2 coupling on both nets as if
# it went to ground.
CAPACITOR = "cap_cmim"
UNITS     = {"C1": (f"{spice.TOP}.n1", sizing.CAPACITORS.units1),
             "C2": ("in2", sizing.CAPACITORS.units2)}
UNIT      = sizing.CAPACITORS.side    # um, square

# Each response: the input driven alone, 1 A into the pin
RESPONSES = {"lp": "iin2", "bp": "iin3", "hp": "iin1"}
VECTORS   = ("i(vout)", "v(in1)", "v(in3)", "v(vcm)",
             f"i(v.{spice.TOP}.vfit_g1)", f"i(v.{spice.TOP}.vfit_g2)", "i(vcu)")

VALUE = re.compile(r"^gm(\d+)\s*=\s*(\S+)", re.MULTILINE)
ERROR = re.compile(r"\berror\b|\baborted\b", re.IGNORECASE)


class FitError(spice.NetlistError):
    """A top, run or result that gives no fit figure."""


@dataclass(frozen=True)
class Pair:
    emitter: str
    signal:  tuple[spice.Hbt, ...]   # bases on the section's input
    common:  tuple[spice.Hbt, ...]   # bases on VCM


@dataclass(frozen=True)
class Fit:
    f0:       float   # Hz
    q:        float
    gain:     float   # |K|
    residual: float   # rms of ln |model| - ln |measured| over the band


# ------------------------------------------------------------------------------------------
# Pairs and section gm
# ------------------------------------------------------------------------------------------
def pairs(hbts: list[spice.Hbt]) -> tuple[dict[str, list[Pair]], int, int]:
    """Each section's pairs, found by shared emitter nets, with the counts of skipped
    replicas and dummies."""
    groups: dict[str, list[spice.Hbt]] = {}
    dummies = 0
    for hbt in hbts:
        if hbt.dummy:
            dummies += 1
        else:
            groups.setdefault(hbt.emitter, []).append(hbt)

    found: dict[str, list[Pair]] = {name: [] for name in PAIRS}
    replicas = 0
    for emitter in sorted(groups):
        devices = groups[emitter]
        bases = sorted({hbt.base for hbt in devices})
        if len(bases) == 1:
            replicas += 1
            continue
        if len(bases) != 2:
            raise FitError(f"the npn13G2 on emitter {emitter} have bases on {len(bases)} "
                           f"nets ({' '.join(bases)}), a pair has two")
        if COMMON not in bases:
            raise FitError(f"the pair on emitter {emitter} has no base on VCM")
        net = bases[0] if bases[1] == COMMON else bases[1]
        if net not in SECTIONS:
            raise FitError(f"the pair on emitter {emitter} has its signal base on {net}, "
                           f"which no section takes")
        signal = tuple(h for h in devices if h.base == net)
        common = tuple(h for h in devices if h.base == COMMON)
        if len(signal) != len(common):
            raise FitError(f"the pair on emitter {emitter} has {len(signal)} devices on "
                           f"{net} and {len(common)} on VCM")
        found[SECTIONS[net]].append(Pair(emitter, signal, common))

    for name, count in PAIRS.items():
        if len(found[name]) != count:
            raise FitError(f"section {name} has {len(found[name])} pairs, the biquad has "
                           f"{count}")
    return found, replicas, dummies


def section(g_signal: float, g_common: float) -> float:
    """A pair's gm from its sides' summed device gm: g1 g2 / (g1 + g2)."""
    if not (g_signal > 0 and g_common > 0):
        raise FitError(f"a side of a pair has gm {min(g_signal, g_common):g} S")
    return g_signal * g_common / (g_signal + g_common)


def sections(found: dict[str, list[Pair]], gm: dict[str, float]) -> dict[str, list[float]]:
    """Each section's pair gm in S, from every device's gm by name."""
    result = {}
    for name, group in found.items():
        result[name] = [section(sum(gm[h.name] for h in pair.signal),
                                sum(gm[h.name] for h in pair.common)) for pair in group]
    return result


def eq7(gm1: float, gm2: float, gm3: float, gm4: float, g1: float, g2: float, c1: float,
        c2: float) -> tuple[float, float]:
    """f0 in Hz and Q of D(s) of eq. (7): gm3 need not equal G1."""
    for name, value in dict(gm1=gm1, gm2=gm2, gm3=gm3, gm4=gm4, G1=g1, G2=g2, C1=c1,
                            C2=c2).items():
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} is {value:g}, eq. (7) needs a positive value")
    w0 = math.sqrt(gm1 * gm2 * gm3 / (c1 * c2 * g1))
    return w0 / (2 * math.pi), w0 * c1 * g1 * g2 / (gm2 * gm3 * gm4)


# ------------------------------------------------------------------------------------------
# Resistor meters and capacitor units
# ------------------------------------------------------------------------------------------
def resistive(cells: dict[str, spice.Cell], model: str) -> bool:
    """A kit resistor, or a subcircuit of nothing but kit resistors."""
    if model in RESISTORS:
        return True
    if model not in cells:
        return False
    inside = list(spice.walk(cells, model))
    return bool(inside) and all(
        tokens[0][0].lower() == "x" and spice.instance(number, tokens)[1] in RESISTORS
        for _, _, number, tokens in inside)


def resistors(text: str, top: str) -> list[tuple[int, str, tuple[str, str]]]:
    """(line, name, its two ends) of every resistor in top's own lines."""
    cells = spice.parse(text)
    if top.lower() not in cells:
        raise FitError(f"no .subckt {top} in the netlist")
    found, inside = [], False
    for number, tokens in spice.statements(text):
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1].lower() == top.lower()
        elif word == ".ends":
            inside = False
        elif inside and word[0] == "r":
            found.append((number, tokens[0], (tokens[1].lower(), tokens[2].lower())))
        elif inside and word[0] == "x":
            nodes, model = spice.instance(number, tokens)
            if resistive(cells, model):
                if len(nodes) < 2:
                    raise FitError(f"line {number}: resistor {tokens[0]} has one node")
                found.append((number, tokens[0], (nodes[0], nodes[1])))
    return found


def chain(elements: list[tuple[int, str, tuple[str, str]]], pin: str):
    """The resistor on pin and the count of segments in series from pin to VCM."""
    def on(net):
        return [e for e in elements if net in e[2]]

    ends = on(pin)
    if len(ends) != 1:
        raise FitError(f"{pin.upper()} has {len(ends)} resistors, the meter takes one")
    seen = [ends[0]]
    net = ends[0][2][1] if ends[0][2][0] == pin else ends[0][2][0]
    while net != COMMON:
        touching = on(net)
        following = [e for e in touching if e not in seen]
        if len(touching) != 2 or len(following) != 1 or net == pin:
            raise FitError(f"the resistor chain from {pin.upper()} stops at net {net}")
        seen.append(following[0])
        ends_of = following[0][2]
        net = ends_of[1] if ends_of[0] == net else ends_of[0]
    return ends[0], len(seen)


def metered(text: str, top: str) -> tuple[str, dict[str, int]]:
    """A copy of the netlist with a 0 V meter between each of IN1 and IN3 and its resistor
    chain, and each chain's count of segments."""
    elements = resistors(text, top)
    lines = text.splitlines()
    edits: dict[int, list[str]] = {}
    segments = {}
    for name, (pin, source, node) in METERS.items():
        (number, element, _), segments[name] = chain(elements, pin)
        if number in edits:
            raise FitError(f"line {number}: {element} ends both resistor chains")
        fields = lines[number - 1].split()
        hits = [i for i in (1, 2) if i < len(fields) and fields[i].lower() == pin]
        if len(hits) != 1:
            raise FitError(f"line {number}: {element} names {pin.upper()} past its first line")
        fields[hits[0]] = node
        edits[number] = [f"{source} {pin.upper()} {node} 0", " ".join(fields)]
    copy = []
    for number, line in enumerate(lines, start=1):
        copy += edits.get(number, [line])
    return "\n".join(copy) + "\n", segments


def units(cells: dict[str, spice.Cell], top: str) -> dict[str, int]:
    """The count of drawn capacitor units on the nets of C1 and C2."""
    counts = {name: 0 for name in UNITS}
    for _, net, number, tokens in spice.walk(cells, top):
        if tokens[0][0].lower() != "x":
            continue
        nodes, model = spice.instance(number, tokens)
        if model != CAPACITOR or len(nodes) < 2:
            continue
        for name, (plate, _) in UNITS.items():
            if net(nodes[0]) != plate:
                continue
            params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            try:
                w, l = (coupling.value(params[k], number) * 1e6 for k in ("w", "l"))
                m = coupling.value(params.get("m", "1"), number)
            except (KeyError, coupling.CouplingError):
                raise FitError(f"line {number}: {tokens[0]} has no readable w, l and m") from None
            if not (math.isclose(w, UNIT, rel_tol=1e-6) and math.isclose(l, UNIT, rel_tol=1e-6)):
                raise FitError(f"line {number}: {name} holds a {w:g} x {l:g} um {CAPACITOR}, "
                               f"the unit is {UNIT:g} um square")
            if m != int(m) or m < 1:
                raise FitError(f"line {number}: {tokens[0]} has m = {m:g}")
            counts[name] += int(m)
    for name, (_, drawn) in UNITS.items():
        if counts[name] != drawn:
            raise FitError(f"{name} has {counts[name]} units in the netlist, {drawn} drawn")
    return counts


def wiring(text: str, top: str) -> dict[str, float] | None:
    """The extracted capacitance on the nets of C1 and C2 in F, or None for a netlist
    without any."""
    cells = spice.parse(text)
    if not any(tokens[0][0].lower() == "c" for _, _, _, tokens in spice.walk(cells, top)):
        return None
    try:
        table = coupling.table(coupling.capacitors(text, top),
                               [plate.removeprefix(f"{spice.TOP}.") for plate, _ in
                                UNITS.values()])
    except coupling.CouplingError as error:
        raise FitError(str(error)) from None
    return {name: total for name, (_, _, total) in zip(UNITS, table)}


# ------------------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------------------
def probe(hbt: spice.Hbt) -> str:
    return f"@q.{spice.TOP}.{hbt.name}.qnpn13g2[gm]"


def circuit(top: str, nets: list[str], header: Path, netlist: Path, vdd: float) -> list[str]:
    """The deck lines of top on the benches' supplies, bias source, meter and idle inputs."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {BIAS_SOURCE}",
        "",
        f"VDD  VDD  0    {vdd}",
        "VSS  VSS  0    0",
        f"VCM  VCM  0    {benches.VCM}",
        "* I(IOUT) counted into the pin: i(vout) flows from VCM into IOUT",
        "VOUT VCM  IOUT 0",
        "XB   IB1 IB2 IB3 IB4 VDD VSS bias_source",
        f"XDUT {' '.join(nets)} {top}",
        "IIN1 VCM  IN1  dc 0 ac 0",
        "IIN2 VCM  IN2  dc 0 ac 0",
        "IIN3 VCM  IN3  dc 0 ac 0",
        "",
    ]


def sweep_lines(prefix: str, vectors: tuple[str, ...]) -> list[str]:
    """The control lines of the LP, BP and HP sweeps, each input alone, into PREFIX_KIND.dat."""
    lines = []
    for kind, source in RESPONSES.items():
        lines += [
            f"alter {source} acmag=1",
            f"ac dec {POINTS} {FROM:g} {TO:g}",
            f"wrdata {prefix}_{kind}.dat {' '.join(vectors)}",
            f"alter {source} acmag=0",
        ]
    return lines


def deck(top: str, nets: list[str], header: Path, netlist: Path, vdd: float, nodeset: str,
         devices: list[spice.Hbt]) -> str:
    """The op with each device's gm, then the LP, BP and HP sweeps, each input alone."""
    lines = [
        f"* fit: gm, G1, G2, a C unit and the three responses of {top}",
        *circuit(top, nets, header, netlist, vdd),
        "* one drawn C unit alone",
        "VCU  CU   0    dc 0 ac 1",
        f"XCU  CU   0    {CAPACITOR} w={UNIT:g}u l={UNIT:g}u",
        "",
        "* the benches' start; ngspice may still step gmin from it",
        f".options rshunt={benches.RSHUNT}",
        f".nodeset {nodeset}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for index, hbt in enumerate(devices):
        lines.append(f"let gm{index} = {probe(hbt)}")
        lines.append(f"print gm{index}")
    lines += sweep_lines("fit", VECTORS)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder: Path, text: str) -> str:
    """Run the deck in folder and return what ngspice printed."""
    for kind in RESPONSES:
        (folder / f"fit_{kind}.dat").unlink(missing_ok=True)
    run = vce.ngspice(folder, text, DECK, LOG, TIMEOUT, FitError)
    error = ERROR.search(run.stdout + run.stderr)
    if error:
        line = (run.stdout + run.stderr)[:error.end()].splitlines()[-1].strip()
        raise FitError(f"ngspice reported {line!r}, see {folder / LOG}")
    return run.stdout


def values(output: str, devices: list[spice.Hbt]) -> dict[str, float]:
    """Each device's gm in S from ngspice's output, by name."""
    printed = {int(index): text for index, text in VALUE.findall(output)}
    if not printed:
        raise FitError("the simulation printed no gm")
    result = {}
    for index, hbt in enumerate(devices):
        try:
            value = float(printed[index])
        except (KeyError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"no gm for {hbt.name} ({probe(hbt)})")
        result[hbt.name] = value
    return result


def sweep(path: Path, vectors: tuple[str, ...] = VECTORS) -> dict[str, np.ndarray]:
    """The frequency and each complex vector of a wrdata file, which must hold `vectors`."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise FitError(f"no sweep {path.name}") from None
    if len(lines) < 2:
        raise FitError(f"{path.name}: no rows")
    header = lines[0].split()
    names = header[1::2]
    if header[0] != "frequency" or header[2::2] != names or len(header) % 2 != 1:
        raise FitError(f"{path.name}: header {lines[0].strip()!r} is not the frequency and "
                       f"complex vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(t) for t in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise FitError(f"{path.name}: line {number} is not {len(header)} finite numbers")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path.name}: the frequencies do not rise")
    result = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    missing = [name for name in vectors if name not in result]
    if missing:
        raise FitError(f"{path.name}: no vector {missing[0]}")
    return result


def run(folder: Path, text: str, top: str, header: Path, vdd: float, nodeset: str,
        devices: list[spice.Hbt]) -> tuple[str, dict[str, dict[str, np.ndarray]], dict]:
    """Meter the netlist, simulate and read: ngspice's output, the three sweeps and each
    chain's count of segments."""
    cells = spice.parse(text)
    if top.lower() not in cells:
        raise FitError(f"no .subckt {top} in the netlist")
    nets = vce.connect(cells[top.lower()].ports)
    copy, segments = metered(text, top)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NETLIST).write_text(copy)
    output = simulate(folder, deck(top, nets, header, folder / NETLIST, vdd, nodeset,
                                   devices))
    return output, {kind: sweep(folder / f"fit_{kind}.dat") for kind in RESPONSES}, segments


# ------------------------------------------------------------------------------------------
# Measured values and the fit
# ------------------------------------------------------------------------------------------
def centre(sweeps: dict[str, dict[str, np.ndarray]]) -> float:
    """The BP peak's frequency on the sweep, the band's centre."""
    freq, bp = sweeps["bp"]["frequency"], np.abs(sweeps["bp"]["i(vout)"])
    peak = int(np.argmax(bp))
    if peak in (0, len(freq) - 1):
        raise FitError(f"the BP peak lies at the sweep's end, {freq[peak]:g} Hz")
    return float(freq[peak])


def conductances(sweeps: dict[str, dict[str, np.ndarray]]) -> dict[str, float]:
    """G1 and G2 in S: each meter's current over its pin's voltage to VCM, from the LP
    sweep at its lowest frequency, where both nodes swing most."""
    lp = sweeps["lp"]
    result = {}
    for name, (pin, source, _) in METERS.items():
        current = lp[f"i(v.{spice.TOP}.{source})"][0]
        voltage = lp[f"v({pin})"][0] - lp["v(vcm)"][0]
        g = (current / voltage).real if voltage != 0 else math.nan
        if not (math.isfinite(g) and g > 0):
            raise FitError(f"{name} reads {g:g} S at {lp['frequency'][0]:g} Hz")
        result[name] = float(g)
    return result


def unit(sweeps: dict[str, dict[str, np.ndarray]], at: float) -> float:
    """One C unit's capacitance in F, at the sweep point nearest `at`."""
    freq, current = sweeps["lp"]["frequency"], sweeps["lp"]["i(vcu)"]
    index = int(np.argmin(np.abs(np.log(freq / at))))
    # i(vcu) flows from CU through the source, out of the capacitor: -j w C at 1 V
    c = -current[index].imag / (2 * math.pi * freq[index])
    if not (math.isfinite(c) and c > 0):
        raise FitError(f"the C unit reads {c:g} F")
    return float(c)


def model(kind: str, s: np.ndarray, w0: float, q: float) -> np.ndarray:
    d = s * s + s * w0 / q + w0 * w0
    return {"lp": w0 * w0, "bp": s * w0 / q, "hp": s * s}[kind] / d


def fit(kind: str, freq: np.ndarray, h: np.ndarray, at: float) -> Fit:
    """|K|, w0 and Q of one response by least squares on ln |H| over the band about `at`.

    Only the magnitude is fitted. The extracted responses carry a few degrees of excess
    phase from parasitic poles, which a complex fit with a real K follows by moving w0.
    """
    band = (freq >= at / BAND) & (freq <= at * BAND)
    if band.sum() < LEAST:
        raise FitError(f"the {kind} band holds {band.sum()} points, the fit needs {LEAST}")
    s, magnitude = 2j * math.pi * freq[band], np.abs(h[band])
    if np.any(magnitude == 0):
        raise FitError(f"the {kind} response is zero in the band")
    measured = np.log(magnitude)

    def residuals(p):
        w0, q = math.exp(p[0]), math.exp(p[1])
        return p[2] + np.log(np.abs(model(kind, s, w0, q))) - measured

    w0, q = 2 * math.pi * at, 1 / math.sqrt(2)
    gain = float(np.mean(measured - np.log(np.abs(model(kind, s, w0, q)))))
    start = [math.log(w0), math.log(q), gain]
    try:
        result = least_squares(residuals, start, method="lm", max_nfev=EVALUATIONS,
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
    except (ValueError, FloatingPointError) as error:
        raise FitError(f"the {kind} fit failed: {error}") from None
    if not result.success:
        raise FitError(f"the {kind} fit did not converge: {result.message}")
    f0, q = math.exp(result.x[0]) / (2 * math.pi), math.exp(result.x[1])
    gain = math.exp(result.x[2])
    residual = float(np.sqrt(np.mean(result.fun ** 2)))
    if not all(map(math.isfinite, (f0, q, gain, residual))):
        raise FitError(f"the {kind} fit gives no finite f0, Q and K")
    if residual > RESIDUAL:
        raise FitError(f"the {kind} fit leaves {residual * 100:.2f} % rms of ln |H|, over "
                       f"{RESIDUAL * 100:g} %: no second-order response")
    return Fit(f0, q, gain, residual)


def fits(sweeps: dict[str, dict[str, np.ndarray]]) -> tuple[dict[str, Fit], float]:
    """Each response's fit and the band's centre."""
    at = centre(sweeps)
    return {kind: fit(kind, data["frequency"], data["i(vout)"], at)
            for kind, data in sweeps.items()}, at


def errors(found: dict[str, Fit], f0: float, q: float) -> tuple[float, float]:
    """The greatest |fit - eq. (7)| / eq. (7) in % of f0 and of Q over the responses."""
    if not found:
        raise FitError("no response was fitted")
    return (max(abs(r.f0 - f0) / f0 for r in found.values()) * 100,
            max(abs(r.q - q) / q for r in found.values()) * 100)


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def report(gm: dict[str, list[float]], g: dict[str, float], c: dict[str, float],
           extra: dict[str, float], found: dict[str, Fit]) -> list[str]:
    """The figure lines: fits, eq. (7) on the units alone and with the wiring extra added,
    eq. (8), the measured values and the errors against eq. (7) on the units."""
    gm1, gm2, gm4 = gm["gm1"][0], gm["gm2"][0], gm["gm4"][0]

    # One pair of gm3 feeds IN3 and the other IN2, so eq. (7) takes one in its s term and
    # the other in its constant. Their mean serves where both read alike, as at a corner.
    gm3 = sum(gm["gm3"]) / len(gm["gm3"])
    f0, q = eq7(gm1, gm2, gm3, gm4, g["G1"], g["G2"], c["C1"], c["C2"])
    wired = eq7(gm1, gm2, gm3, gm4, g["G1"], g["G2"], c["C1"] + extra["C1"],
                c["C2"] + extra["C2"])
    f0_err, q_err = errors(found, f0, q)
    lines = []
    for kind, result in found.items():
        lines += [f"{kind}_f0_mhz = {result.f0 / 1e6:.5f}", f"{kind}_q = {result.q:.5f}"]
    lines += [
        f"eq7_f0_mhz = {f0 / 1e6:.5f}",
        f"eq7_q = {q:.5f}",
        f"eq7w_f0_mhz = {wired[0] / 1e6:.5f}",
        f"eq7w_q = {wired[1]:.5f}",
        f"eq8_f0_mhz = {design.f0(gm1, gm2, c['C1'], c['C2']) / 1e6:.5f}",
        f"eq8_q = {design.q(gm1, gm2, gm4, g['G2'], c['C1'], c['C2']):.5f}",
        f"gm1_us = {gm1 * 1e6:.4f}",
        f"gm2_us = {gm2 * 1e6:.4f}",
    ]
    for index, value in enumerate(gm["gm3"]):
        lines.append(f"gm3{'abcdefgh'[index]}_us = {value * 1e6:.4f}")
    lines += [
        f"gm3_us = {gm3 * 1e6:.4f}",
        f"gm4_us = {gm4 * 1e6:.4f}",
        f"g1_us = {g['G1'] * 1e6:.4f}",
        f"g2_us = {g['G2'] * 1e6:.4f}",
        f"c1_pf = {c['C1'] * 1e12:.5f}",
        f"c2_pf = {c['C2'] * 1e12:.5f}",
    ]
    lines += [f"{name.lower()}_wiring_ff = {value * 1e15:.2f}" for name, value in extra.items()]
    lines += [
        f"f0_err_pct = {f0_err:.4f}",
        f"q_err_pct = {q_err:.4f}",
    ]
    return lines


def check(top: str) -> list[str]:
    """The figure and summary lines for top, or a NetlistError."""
    _, text, header, folder, vdd = vce.inputs(FitError)

    cells = spice.parse(text)
    found, replicas, dummies = pairs(spice.flatten(cells, top))
    counts = units(cells, top)
    extra = wiring(text, top)
    wired = "the wiring only in eq7w" if extra else "no wiring in the netlist"
    extra = extra or dict.fromkeys(UNITS, 0.0)
    devices = [h for group in found.values() for pair in group
               for h in pair.signal + pair.common]

    output, sweeps, segments = run(folder, text, top, header, vdd, benches.start(text, top),
                                   devices)
    gm = sections(found, values(output, devices))
    g = conductances(sweeps)
    found_fits, at = fits(sweeps)
    one = unit(sweeps, at)
    c = {name: counts[name] * one for name in UNITS}

    lines = report(gm, g, c, extra, found_fits)
    lines.append(f"unit_ff = {one * 1e15:.4f}")
    pairs_of = " ".join(f"{name} {' '.join(p.emitter for p in group)}"
                        for name, group in found.items())
    lines += [
        f"fit: pairs by emitter: {pairs_of}",
        f"fit: {len(devices)} npn13G2 in pairs, skipped {replicas} replicas and "
        f"{dummies} dummies",
        f"fit: R1 {segments['G1']} and R2 {segments['G2']} resistors in series to VCM",
        f"fit: C1 {counts['C1']} and C2 {counts['C2']} units, {wired}",
        f"fit: band {at / BAND / 1e6:.4g} to {at * BAND / 1e6:.4g} MHz about the BP peak",
    ]
    lines += [f"fit: {kind} |K| {r.gain:.4f}, residual {r.residual * 100:.3f} % rms of ln |H|"
              for kind, r in found_fits.items()]
    return lines


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m taflay.checks.fit TOP", file=sys.stderr)
        return 2
    try:
        lines = check(argv[0])
    except spice.NetlistError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
