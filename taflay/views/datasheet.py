# ==========================================================================================
# taflay/views/datasheet.py: the biquad's datasheet from named runs
# ==========================================================================================
from __future__ import annotations

import argparse
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from taflay import benches, design, margins, mc
from taflay.checks import coupling
from taflay.netlist import spice
from taflay.views import DIRECTIONS, lef

ROOT        = Path(__file__).resolve().parents[2]
CONFIG      = ROOT / "signoff" / "biquad.toml"
PENDING     = ROOT / "signoff" / "pending"
STUDIES     = ROOT / "doc" / "studies"
NETLIST     = ROOT / "build" / "netlist" / "biquad.spice"
EXTRACTED   = ROOT / "build" / "extracted" / "biquad.spice"
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"
SWEEPS      = ROOT / "build" / "datasheet"
MC_STUDY    = STUDIES / "corners_mc.md"
NOISE_STUDY = STUDIES / "noise_thd.md"

# the other hand-over views, relative to the datasheet's folder
SYMBOL         = "biquad.sym"
SYMBOL_PICTURE = "biquad_symbol.png"
LEF            = "biquad.lef"
LEF_PICTURE    = "biquad_lef.png"

TYPICAL      = "tt"
DIGITS       = 5        # significant digits of a figure
POLES        = 2        # N of the figure of merit
RIPPLE_SHARE = 0.10     # of the psrr rows' limit, for each bias input
TEMPERATURES = (0.0, 27.0, 85.0)
POINTS       = 50       # a decade, the datasheet's own sweeps
PICTURE_SIZE = 80_000   # bytes, at most a PNG
DPI          = 100
COLOURS      = 256      # of a PNG's palette
K_TICKS      = (0.4, 0.6, 1.0, 1.5, 2.5)
F0_TICKS     = (0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)   # MHz

# The datasheet's sweeps at tt against runs S and B. The grids differ, so a peak moves a
# little between them. A larger gap is another design.
AGREE_DB    = 0.05      # LP gain at 10 kHz
AGREE_SHARE = 0.02      # PSRR and bias-gain peaks

# A change under these paths changes the figures, and taflay/views only writes them down.
SOURCES = ("taflay", "benches", "signoff", "Makefile")
OWN     = "taflay/views"

# The tables that `check` writes again from runs S and B, and compares
CHECKED = ("3.2", "3.3", "3.4", "4.1", "8.1", "8.2", "9.1", "9.2", "10.1")

# pin -> its function; the direction is the views' own
ROLES = {
    "in1":  "signal current input, the HP input, with IN2 the BS, with both the AP",
    "in2":  "signal current input, the LP input",
    "in3":  "signal current input, the inverting BP input",
    "iout": "output current, counted into the pin from a load held at VCM",
    "ib1":  "bias current of gm1, PTAT, scaled by k to tune f0",
    "ib2":  "bias current of gm2, PTAT, scaled by k with IB1",
    "ib3":  "bias current of gm3, VT / R so that gm3 follows G1",
    "ib4":  "bias current of gm4, VT / R so that gm4 follows G2 and sets Q",
    "vcm":  f"common-mode level of every node, {benches.VCM} V",
    "vdd":  "supply",
    "vss":  "ground",
}
PIN_ROLES = {pin: (DIRECTIONS[pin.upper()], role) for pin, role in ROLES.items()}

# the conditions under which the rows hold, each where a reader looks for it
VCM_SOURCE = (
    "VCM must come from a low-impedance source referred to VSS and quiet against it. C1 and "
    "C2 return to VSS, while R1, R2 and every section are referred to VCM, so any voltage "
    "between VCM and VSS is signal. A VCM derived from VDD, such as a divider, carries the "
    "supply ripple to IOUT past the psrr rows, and VCM's source resistance moves f0 and Q. "
    "Every row is measured with an ideal source on VCM.")
INPUT_SOURCES = (
    "IN1 to IN3 are nodes of the filter, not virtual grounds. The rows are measured with an "
    "ideal current source on the driven input, the psrr rows with {norton} from it to VCM, "
    "and with an unused input left open. A driver's capacitance adds to the filter's nodes "
    "and moves f0 and Q, and on IN3 it can take f0 past its limit at fast_cold.")
SUPPLY_CONDITION = (
    "The row supply_current is the draw at k = 1 with the four bias currents included, "
    "which the bias source takes from VDD. IB1, IB2 and the gm1 and gm2 sections scale with "
    "k, so the draw rises toward the top of the tuning range.")
NOTCH_CONDITION = (
    "The row bs_notch is the depth at the notch, which lies below f0 (Table 11.1, "
    "ap_flatness). At f0 itself |BS| does not reach the row's limit, and no sign-off bench "
    "reads it there (Table 11.1, bs_notch).")
NOISE_CONDITION = (
    "The noise figures are with noiseless bias currents. The noise bench drives IB1 and IB2 "
    "from ideal sources and passes IB3 and IB4 through a noiseless low-pass (section 3 of "
    "the study {study}), so the noise row and Table 9.1's in_na, DR and figure of merit are "
    "the biquad's own. The noise of whatever drives IB1 to IB4 adds through the gains of "
    "Table 8.1 and Figure 8.1.")

LABELS = {"lp": "LP (IN2)", "bp": "inverted BP (IN3)", "hp": "HP (IN1)",
          "bs": "BS (IN1 + IN2)", "ap": "AP (IN1 + IN2 + IN3)"}

# 10 mV on VDD with the psrr bench's set-ups, each as a table of I(IOUT)
SUPPLY_DECK = """{%- import "filter.sp.j2" as f with context -%}
* supply sweep: I(IOUT) from 10 mV on VDD, inputs set up for LP and for BP; generated by taflay/views/datasheet.py
{{- f.dut(ripple=ripple) }}
RLP  IN2  VCM  {{ norton }}
RBP  IN3  VCM  {{ open }}

.control
set num_threads=1
set wr_singlescale
ac dec {{ points }} 10k 100meg
wrdata supply_lp.txt i(vout)

alter rlp {{ open }}
alter rbp {{ norton }}
ac dec {{ points }} 10k 100meg
wrdata supply_bp.txt i(vout)
.endc
.end
"""

TUNE_LINE = re.compile(r"tune: k (\S+) f0 (\S+) MHz q (\S+)")
TABLE_REF = re.compile(r"^Table (\d+\.\d+) ")
SEPARATOR = re.compile(r"^:?-{3,}:?$")
CELL      = re.compile(r"(?<!\\)\|")


class DatasheetError(ValueError):
    """A run, study, view or tree that the datasheet cannot be written or checked from."""


@dataclass(frozen=True)
class Run:
    name: str
    commit: str
    command: str
    where: str


@dataclass
class Table:
    number: str
    intro: str
    header: list[str]
    rows: list[list[str]]


@dataclass
class Inputs:
    """Runs S and B as read, with the configuration they were judged by."""
    run: Path
    bias: Path
    specs: list[dict]
    corners: list[dict]
    values: dict[str, list[tuple[str, float]]]


# ------------------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------------------

def number(value: float, digits: int = DIGITS) -> str:
    return f"{value:.{digits}g}"


def percent(share: float) -> str:
    return f"{100 * share:+.1f} %"


def dynamic_range(peak_ua: float, noise_na: float) -> float:
    """The 1 % THD input's rms over the input-referred noise, as a ratio."""
    if peak_ua <= 0 or noise_na <= 0:
        raise DatasheetError(f"no dynamic range from a peak of {peak_ua} uA and {noise_na} nA")
    return peak_ua * 1e-6 / math.sqrt(2) / (noise_na * 1e-9)


def merit(vdd: float, supply_ua: float, f0_mhz: float, peak_ua: float,
          noise_na: float) -> float:
    """P / (N f0 DR) in J, with P = VDD x supply current."""
    power = vdd * supply_ua * 1e-6
    return power / (POLES * f0_mhz * 1e6 * dynamic_range(peak_ua, noise_na))


def ripple(limit_na: float, gain: float) -> float:
    """The ripple on a bias input in nA whose output takes RIPPLE_SHARE of the limit."""
    if gain <= 0:
        raise DatasheetError(f"a bias gain of {gain} gives no ripple bound")
    return RIPPLE_SHARE * limit_na / gain


def fits(limit_na: float, own_na: float) -> bool:
    """Whether the four bias inputs, each at RIPPLE_SHARE of the limit and in phase, and the
    biquad's own response stay under the limit together."""
    return 4 * RIPPLE_SHARE * limit_na + own_na < limit_na


def ohms(text: str) -> str:
    """A SPICE resistance of the benches as the text writes it."""
    try:
        resistance = coupling.value(text, 0)
    except coupling.CouplingError:
        raise DatasheetError(f"{text!r} is not a SPICE number") from None
    if resistance <= 0:
        raise DatasheetError(f"{text!r} is not a resistance")
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if resistance >= scale:
            return f"{resistance / scale:g} {prefix}ohm"
    return f"{resistance:g} ohm"


def greatest(places: list[tuple[str, float]]) -> tuple[str, float]:
    """The place of the greatest value; the first of equals."""
    if not places:
        raise DatasheetError("no value to pick the greatest of")
    return max(places, key=lambda place: place[1])


# ------------------------------------------------------------------------------------------
# Runs S and B
# ------------------------------------------------------------------------------------------

def load(run: Path, bias: Path, config: Path = CONFIG, root: Path = ROOT) -> Inputs:
    for folder in (run, bias):
        if not Path(folder).is_dir():
            raise DatasheetError(f"{folder}: no such folder")
    specs = [spec for _, spec in margins.tables(config, "spec", root)]
    corners = [corner for _, corner in margins.tables(config, "corner", root)]
    if not corners:
        raise DatasheetError(f"{config} names no corner")
    return Inputs(Path(run), Path(bias), specs, corners,
                  margins.values(Path(run) / "spec" / "values.csv"))


def corner_names(inputs: Inputs) -> list[str]:
    return [corner["name"] for corner in inputs.corners]


def bench(spec: dict) -> str:
    return spec["figure"].split(".")[0]


def limits(spec: dict) -> margins.Limits:
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return margins.Limits(low, high)


def places(inputs: Inputs, spec: dict) -> list[tuple[str, float]]:
    found = inputs.values.get(spec["name"])
    if not found:
        raise DatasheetError(f"no value of row {spec['name']} in {inputs.run}/spec/values.csv")
    return found


def at_corners(inputs: Inputs, spec: dict) -> dict[str, float]:
    """A row's value at each corner that the row runs at; every one must have a value."""
    values = dict(places(inputs, spec))
    wanted = spec.get("corners", corner_names(inputs))
    missing = [corner for corner in wanted if corner not in values]
    if missing:
        raise DatasheetError(f"row {spec['name']} has no value at {', '.join(missing)} in "
                             f"{inputs.run}/spec/values.csv")
    return {corner: values[corner] for corner in wanted}


def row_of(inputs: Inputs, figure: str) -> dict:
    """The one binding row of a figure at the corners."""
    found = [spec for spec in inputs.specs if spec["figure"] == figure
             and not spec.get("samples") and not spec.get("stretch")]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} binding rows of figure {figure}, not one")
    return found[0]


def log_figure(log: Path, name: str) -> float:
    try:
        value = mc.figure(log, name)
    except mc.McError as error:
        raise DatasheetError(str(error)) from None
    if isinstance(value, str):
        raise DatasheetError(f"{log}: {value}")
    return value


def va_times(run: Path) -> tuple[float, float]:
    """The CPU seconds of the va bench's model run and extracted run at tt."""
    log = run / "spec" / "va" / "tt" / "command.log"
    return log_figure(log, "model_s"), log_figure(log, "extracted_s")


def tune_lines(log: Path) -> list[tuple[float, float, float]]:
    """k, f0 in MHz and Q of each `tune:` line, in the tuning list's order."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {log}: {error.strerror}") from None
    points = []
    for line in text.splitlines():
        if not line.startswith("tune:"):
            continue
        match = TUNE_LINE.fullmatch(line.strip())
        try:
            point = tuple(float(field) for field in match.groups()) if match else ()
        except ValueError:
            point = ()
        if len(point) != 3 or not all(map(math.isfinite, point)) or point[1] <= 0 \
                or point[2] <= 0:
            raise DatasheetError(f"{log}: {line.strip()!r} is not a tune line")
        points.append(point)
    steps = tuple(point[0] for point in points)
    if steps != benches.TUNING:
        raise DatasheetError(f"{log}: tune lines at k = {steps}, not the tuning list "
                             f"{benches.TUNING}")
    return points


def tuning(inputs: Inputs) -> dict[str, list[tuple[float, float, float]]]:
    return {corner: tune_lines(inputs.run / "spec" / "tune" / corner / "run.log")
            for corner in corner_names(inputs)}


def bias_gains(inputs: Inputs) -> dict[str, dict[str, float]]:
    """Each corner's peak gain of IB1 to IB4 and IB3's peak frequency, from run B's logs."""
    names = [f"ib{n}" for n in range(1, 5)] + ["ib3_mhz"]
    out = {}
    for corner in corner_names(inputs):
        log = inputs.bias / "spec" / "bias_gain" / corner / "run.log"
        out[corner] = {name: log_figure(log, name) for name in names}
    return out


def noise_input(inputs: Inputs) -> dict[str, float]:
    return {corner: log_figure(inputs.run / "spec" / "noise" / corner / "run.log", "in_na")
            for corner in corner_names(inputs)}


# ------------------------------------------------------------------------------------------
# Markdown tables
# ------------------------------------------------------------------------------------------

def cells(line: str) -> list[str]:
    return [cell.strip() for cell in CELL.split(line.strip().strip("|"))]


def blocks(text: str) -> list[tuple[int, list[str], list[list[str]]]]:
    """Every Markdown table as its first line's index, header and rows."""
    lines, found, index = text.splitlines(), [], 0
    while index < len(lines):
        if not lines[index].startswith("|"):
            index += 1
            continue
        start = index
        while index < len(lines) and lines[index].startswith("|"):
            index += 1
        rows = [cells(line) for line in lines[start:index]]
        if len(rows) < 2 or not all(SEPARATOR.match(cell) for cell in rows[1]):
            raise DatasheetError(f"line {start + 1}: a table without its separator line")
        found.append((start, rows[0], rows[2:]))
    return found


def section(text: str, number: int, source: Path) -> str:
    """A study's numbered section, up to the next one."""
    match = re.search(rf"^## {number}\. .*?(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{source} has no section {number}")
    return match.group(0)


def study_table(source: Path, number: int,
                columns: list[str]) -> tuple[list[str], list[list[str]]]:
    """The first table of a study's section that holds every named column."""
    try:
        text = source.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {source}: {error.strerror}") from None
    for _, header, rows in blocks(section(text, number, source)):
        if all(column in header for column in columns):
            return header, rows
    raise DatasheetError(f"{source}, section {number}: no table with columns "
                         f"{', '.join(columns)}")


def study_title(source: Path) -> str:
    """A study's title, its first line's heading."""
    first = source.read_text().splitlines()[:1]
    if not first or not first[0].startswith("# "):
        raise DatasheetError(f"{source}: the first line is no '# ' title")
    return f'"{first[0][2:].strip()}"'


def study_runs(source: Path) -> dict[str, Run]:
    """The runs of a study's section 2, each with its commit and command."""
    header, rows = study_table(source, 2, ["run", "command"])
    out = {}
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"{source}, section 2: row {row[0]!r} has {len(row)} cells")
        commit = re.search(r"commit ([0-9a-f]{7,40})", " ".join(row))
        if commit:
            command = row[header.index("command")]
            out[row[0]] = Run(row[0], commit.group(1), command, study_title(source))
    return out


def mismatch(source: Path = MC_STUDY) -> tuple[list[str], list[list[str]]]:
    """Each sampled row's mean and mean ± 3 sigma at every corner, run C1."""
    columns = ["Row", "Corner", "Unit", "Samples", "Mean", "σ", "Mean − 3σ", "Mean + 3σ",
               "Room to min", "Room to max"]
    header, rows = study_table(source, 6, columns)
    if any(len(row) != len(header) for row in rows):
        raise DatasheetError(f"{source}, section 6: a row of the table of run C1 is cut short")
    picked = [[row[header.index(column)] for column in columns] for row in rows]
    if not picked:
        raise DatasheetError(f"{source}, section 6: the table of run C1 has no row")
    return columns, picked


def thd_peaks(corners: list[str], source: Path = NOISE_STUDY) -> dict[str, float]:
    """The input peak in uA at which THD reaches 1 % at k = 1, runs N1 and N2, by corner."""
    column = "peak at 1 %, k = 1 (uA)"
    header, rows = study_table(source, 6, ["corner", column])
    out = {}
    for row in rows:
        if row[0] not in corners:
            continue
        try:
            out[row[0]] = float(row[header.index(column)])
        except ValueError:
            raise DatasheetError(f"{source}, section 6: {row[header.index(column)]!r} at "
                                 f"{row[0]} is not a number") from None
    return out


def thd_then(corners: list[str], source: Path = NOISE_STUDY) -> dict[str, float]:
    """THD in % at the thd bench's input, run N1, by corner."""
    header, rows = study_table(source, 6, ["corner", "thd_pct"])
    out = {}
    for row in rows:
        if row[0] in corners:
            try:
                out[row[0]] = float(row[header.index("thd_pct")])
            except ValueError:
                raise DatasheetError(f"{source}, section 6: thd_pct {row[1]!r} at {row[0]} is "
                                     f"not a number") from None
    return out


def render(table: Table) -> list[str]:
    """The table with its introducing sentence, columns padded to one width."""
    grid = [table.header] + table.rows
    widths = [max(len(row[i]) for row in grid) for i in range(len(table.header))]

    def line(row: list[str]) -> str:
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return [f"Table {table.number} {table.intro}", "", line(table.header), rule,
            *map(line, table.rows), ""]


def escape(text: str) -> str:
    return text.replace("|", "\\|")


def parse(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Each numbered table of a datasheet: the table that follows its introducing sentence."""
    lines = text.splitlines()
    found = {}
    for start, header, rows in blocks(text):
        before = start - 1
        while before >= 0 and not lines[before].strip():
            before -= 1
        match = TABLE_REF.match(lines[before]) if before >= 0 else None
        if not match:
            continue
        if match.group(1) in found:
            raise DatasheetError(f"table {match.group(1)} appears twice")
        found[match.group(1)] = (header, rows)
    return found


# ------------------------------------------------------------------------------------------
# Tables of runs S and B
# ------------------------------------------------------------------------------------------

def binding(inputs: Inputs) -> Table:
    """Every binding row at the corners with its worst corner and room there."""
    corners = corner_names(inputs)
    rows = []
    for spec in inputs.specs:
        if spec.get("stretch") or spec.get("samples") or bench(spec) == "va":
            continue
        values = at_corners(inputs, spec)
        worst = margins.worst(spec["name"], limits(spec), list(values.items()))
        rows.append([spec["name"], spec.get("unit", ""), mc.limit_text(limits(spec), True)]
                    + [number(values[c]) if c in values else "-" for c in corners]
                    + [worst.where, percent(worst.share)])
    return Table("3.2", "gives each binding row at the five corners from run S, with its worst "
                 "corner and the room left there.",
                 ["Row", "Unit", "Limits", *corners, "Worst", "Room"], rows)


def sampled(inputs: Inputs) -> Table:
    rows = []
    for spec in inputs.specs:
        if spec.get("stretch") or not spec.get("samples"):
            continue
        found = places(inputs, spec)
        worst = margins.worst(spec["name"], limits(spec), found)
        values = [value for _, value in found]
        rows.append([spec["name"], spec.get("unit", ""), mc.limit_text(limits(spec), True),
                     str(len(found)), number(min(values)), number(max(values)),
                     worst.where, percent(worst.share)])
    return Table("3.3", "gives the rows of fixed-seed mismatch samples from run S, with the "
                 "sample of least room.",
                 ["Row", "Unit", "Limits", "Samples", "Least", "Greatest", "Worst", "Room"],
                 rows)


def stretch(inputs: Inputs) -> Table:
    corners = corner_names(inputs)
    rows = []
    for spec in inputs.specs:
        if not spec.get("stretch") or spec.get("samples"):
            continue
        found = places(inputs, spec)
        if not all(place in corners for place, _ in found):
            continue
        values = at_corners(inputs, spec)
        limit = limits(spec)
        worst = margins.worst(spec["name"], limit, list(values.items()))
        met = sum(margins.room(limit, value) >= 0 for value in values.values())
        rows.append([spec["name"], spec.get("unit", ""), mc.limit_text(limit, True)]
                    + [number(values[c]) if c in values else "-" for c in corners]
                    + [worst.where, percent(worst.share), f"{met} of {len(values)}"])
    return Table("3.4", "gives the stretch rows from run S, which gate nothing.",
                 ["Row", "Unit", "Limits", *corners, "Worst", "Room", "Met at"], rows)


def layout_rows(inputs: Inputs) -> Table:
    """Stretch rows of one layout figure, such as the bounding box."""
    corners = corner_names(inputs)
    rows = []
    for spec in inputs.specs:
        if not spec.get("stretch") or spec.get("samples"):
            continue
        found = places(inputs, spec)
        if all(place in corners for place, _ in found):
            continue
        if len(found) != 1:
            raise DatasheetError(f"row {spec['name']} has {len(found)} values outside the "
                                 "corners, not one")
        limit = limits(spec)
        worst = margins.worst(spec["name"], limit, found)
        rows.append([spec["name"], spec.get("unit", ""), mc.limit_text(limit, True),
                     number(worst.value), percent(worst.share)])
    return Table("9.2", "gives the layout's stretch rows from run S.",
                 ["Row", "Unit", "Limits", "Value", "Room"], rows)


def slope(points: list[tuple[float, float, float]]) -> tuple[float, float]:
    """The exponent of f0 against k, and f0's greatest departure from k f0(1) as a share."""
    k = np.array([point[0] for point in points])
    f0 = np.array([point[1] for point in points])
    if 1.0 not in k:
        raise DatasheetError("the tuning list holds no k = 1")
    exponent = float(np.polyfit(np.log(k), np.log(f0), 1)[0])
    nominal = f0[list(k).index(1.0)]
    departure = f0 / (k * nominal) - 1
    return exponent, float(departure[np.argmax(np.abs(departure))])


def tuning_table(inputs: Inputs, tune: dict[str, list[tuple[float, float, float]]]) -> Table:
    rows = []
    for corner in corner_names(inputs):
        exponent, departure = slope(tune[corner])
        rows.append([corner, f"{exponent:.3f}", percent(departure)])
    return Table("4.1", "gives, at each corner of run S, the slope of log f0 against log k "
                 "over the tuning list and the greatest departure of f0 from k times its "
                 "value at k = 1.",
                 ["Corner", "Slope", "Greatest departure"], rows)


def gains_table(inputs: Inputs, gains: dict[str, dict[str, float]]) -> Table:
    names = [f"ib{n}" for n in range(1, 5)]
    rows = [[corner] + [number(gains[corner][name]) for name in names]
            + [number(gains[corner]["ib3_mhz"])] for corner in corner_names(inputs)]
    return Table("8.1", "gives the peak of |I(IOUT) / I(IBn)| over 10 kHz to 10 MHz for each "
                 "bias input at the five corners from run B, with the frequency of IB3's "
                 "peak.",
                 ["Corner", "IB1", "IB2", "IB3", "IB4", "IB3 peak (MHz)"], rows)


def supply_rows(inputs: Inputs, name: str) -> list[dict]:
    """The binding rows of a supply bench at the corners."""
    return [spec for spec in inputs.specs if bench(spec) == name
            and not spec.get("stretch") and not spec.get("samples")]


def psrr_limit(inputs: Inputs) -> float:
    """The least limit of the binding psrr rows, in nA."""
    found = [spec["max"] for spec in supply_rows(inputs, "psrr") if "max" in spec]
    if not found:
        raise DatasheetError("no binding psrr row with a limit")
    return min(found)


def psrr_worst(inputs: Inputs, name: str = "psrr") -> float:
    """The greatest value of the binding rows of a supply bench at any corner, in nA."""
    found = [value for spec in supply_rows(inputs, name)
             for value in at_corners(inputs, spec).values()]
    if not found:
        raise DatasheetError(f"no binding row of the bench {name}")
    return max(found)


def ripple_table(inputs: Inputs, gains: dict[str, dict[str, float]]) -> Table:
    limit = psrr_limit(inputs)
    rows = []
    for n, section_name in enumerate(("gm1", "gm2", "gm3", "gm4"), 1):
        corner, gain = greatest([(c, gains[c][f"ib{n}"]) for c in corner_names(inputs)])
        current = ripple(limit, gain)
        dc = design.bias(section_name, 27.0)
        rows.append([f"IB{n}", number(gain), corner, number(current, 3),
                     number(current * 1e-9 / dc * 100, 3)])
    return Table("8.2", f"gives each bias input's greatest gain over the corners of run B and "
                 "the ripple current on that input whose output takes "
                 f"{100 * RIPPLE_SHARE:g} % of the psrr rows' {number(limit)} nA.",
                 ["Input", "Greatest gain", "Corner", "Ripple (nA)",
                  "Ripple (% of IB at 27 °C)"], rows)


def merit_table(inputs: Inputs, noise: dict[str, float], peaks: dict[str, float]) -> Table:
    supply = at_corners(inputs, row_of(inputs, "op.idd_ua"))
    f0 = at_corners(inputs, row_of(inputs, "bp.f0_mhz"))
    rows = []
    for corner in inputs.corners:
        name = corner["name"]
        if name not in peaks:
            continue
        power = corner["vdd"] * supply[name]
        ratio = dynamic_range(peaks[name], noise[name])
        joules = merit(corner["vdd"], supply[name], f0[name], peaks[name], noise[name])
        rows.append([name, number(power, 4), number(noise[name], 4), number(peaks[name], 4),
                     f"{20 * math.log10(ratio):.1f}", number(joules * 1e15, 3)])
    return Table("9.1", "gives the power, the input-referred noise of run S, the 1 % THD input "
                 "of runs N1 and N2, the dynamic range and the figure of merit at each corner "
                 "where all are known.",
                 ["Corner", "P (uW)", "in_na (nA)", "1 % THD peak (uA)", "DR (dB)",
                  "P / (N f0 DR) (fJ)"], rows)


def va_table(inputs: Inputs) -> Table | None:
    specs = [spec for spec in inputs.specs if bench(spec) == "va" and not spec.get("stretch")]
    if not specs:
        return None
    rows = []
    for spec in specs:
        values = at_corners(inputs, spec)
        worst = margins.worst(spec["name"], limits(spec), list(values.items()))
        rows.append([spec["name"], spec.get("unit", ""), mc.limit_text(limits(spec), True),
                     ", ".join(values), number(worst.value), percent(worst.share)])
    return Table("10.1", "gives the va bench's rows from run S, the model against the "
                 "extracted biquad.",
                 ["Row", "Unit", "Limits", "Corners", "Value", "Room"], rows)


def checked_tables(inputs: Inputs) -> list[Table]:
    """Every table of runs S and B, as `check` writes it again."""
    gains = bias_gains(inputs)
    tables = [binding(inputs), sampled(inputs), stretch(inputs),
              tuning_table(inputs, tuning(inputs)), gains_table(inputs, gains),
              ripple_table(inputs, gains),
              merit_table(inputs, noise_input(inputs), thd_peaks(corner_names(inputs))),
              layout_rows(inputs), va_table(inputs)]
    return [table for table in tables if table is not None]


# ------------------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------------------

def compare(label: str, written: tuple[list[str], list[list[str]]],
            again: Table) -> list[str]:
    """Each figure of one table that differs, by row and column."""
    header, rows = written
    if header != again.header:
        return [f"table {label}: columns {header} in the datasheet, {again.header} in the "
                "run"]
    problems = []
    ours = {row[0]: row for row in rows}
    theirs = {row[0]: row for row in again.rows}
    if len(ours) != len(rows):
        problems.append(f"table {label}: a row name appears twice in the datasheet")
    for name in theirs.keys() - ours.keys():
        problems.append(f"table {label}, row {name}: missing from the datasheet")
    for name in ours.keys() - theirs.keys():
        problems.append(f"table {label}, row {name}: missing from the run")
    for name in [n for n in theirs if n in ours]:
        for column, mine, run in zip(header[1:], ours[name][1:], theirs[name][1:]):
            if mine != run:
                problems.append(f"table {label}, row {name}, {column}: datasheet {mine}, "
                                f"run {run}")
        if len(ours[name]) != len(theirs[name]):
            problems.append(f"table {label}, row {name}: {len(ours[name])} cells in the "
                            f"datasheet, {len(theirs[name])} in the run")
    return problems


def check(datasheet: Path, run: Path, bias: Path, config: Path = CONFIG,
          root: Path = ROOT) -> tuple[list[str], int]:
    """The differences between the datasheet's tables of runs S and B and the same tables
    written again from the given runs, and the count of figures compared."""
    try:
        text = Path(datasheet).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {datasheet}: {error.strerror}") from None
    written = parse(text)
    again = {table.number: table for table in checked_tables(load(run, bias, config, root))}
    problems, figures = [], 0
    for label in CHECKED:
        if label not in written and label not in again:
            continue
        if label not in written:
            problems.append(f"table {label}: missing from the datasheet")
        elif label not in again:
            problems.append(f"table {label}: missing from the run")
        else:
            problems += compare(label, written[label], again[label])
            figures += sum(len(row) - 1 for row in again[label].rows)
    return problems, figures


# ------------------------------------------------------------------------------------------
# The tree and its runs
# ------------------------------------------------------------------------------------------

def git(*arguments: str, root: Path = ROOT) -> str:
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                              check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}") from None
    return done.stdout


def commit(root: Path = ROOT) -> str:
    return git("rev-parse", "--short", "HEAD", root=root).strip()


def changed_sources(root: Path = ROOT) -> list[str]:
    """Design sources that differ from the commit, untracked ones included."""
    listing = git("status", "--porcelain", "--", *SOURCES, f":!{OWN}", root=root)
    return sorted(line[3:] for line in listing.splitlines() if line.strip())


def file_commit(path: Path, root: Path = ROOT) -> str:
    """The commit that last changed a file, or a note that the tree's copy is not committed."""
    if git("status", "--porcelain", "--", str(path), root=root).strip():
        return "not committed"
    last = git("log", "-1", "--format=%h", "--", str(path), root=root).strip()
    return f"commit {last}" if last else "not committed"


def stale_inputs(run: Path, root: Path = ROOT) -> list[str]:
    """The files of the tree that run S read with other contents. GDS files are left out,
    since each GDS carries the time it was written."""
    report = Path(run) / "report.json"
    try:
        recorded = json.loads(report.read_text())["inputs"]
    except (OSError, ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no signoff report with its inputs") from None
    stale = []
    for name, digest in sorted(recorded.items()):
        if name.endswith(".gds"):
            continue
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def views(out: Path) -> dict[str, Path]:
    """The other hand-over views beside the datasheet; each must exist."""
    found = {name: out.parent / name for name in (SYMBOL, SYMBOL_PICTURE, LEF, LEF_PICTURE)}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise DatasheetError(f"missing view(s) {', '.join(missing)}: the datasheet shows them")
    return found


def lef_abstract(path: Path, cell: str = "biquad") -> tuple[float, float, int]:
    """Width and height in um and the count of pins of the LEF's MACRO, which must be cell."""
    try:
        abstract = lef.read(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except lef.LefError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if abstract.name != cell:
        raise DatasheetError(f"{path}: no MACRO {cell}, MACRO {abstract.name} instead")
    if not abstract.pins:
        raise DatasheetError(f"{path}: MACRO {cell} has no PIN")
    return abstract.size[0], abstract.size[1], len(abstract.pins)


def pins(netlist: Path = NETLIST) -> list[str]:
    try:
        netlist_cells = spice.parse(netlist.read_text())
    except (OSError, spice.NetlistError) as error:
        raise DatasheetError(f"{netlist}: {error}") from None
    if "biquad" not in netlist_cells:
        raise DatasheetError(f"{netlist} has no .subckt biquad")
    ports = netlist_cells["biquad"].ports
    unknown = [port for port in ports if port not in PIN_ROLES]
    absent = [pin for pin in PIN_ROLES if pin not in ports]
    if unknown or absent:
        raise DatasheetError(f"the biquad's .subckt line has pins {' '.join(ports)}, unknown "
                             f"{unknown or 'none'}, absent {absent or 'none'}")
    return ports


def pending(path: Path = PENDING) -> list[tuple[str, str]]:
    out = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path} line {line_number}: {line!r} has no reason")
        out.append((fields[0], fields[1].strip()))
    return out


def bias_laws() -> dict[str, float]:
    """The coefficients of benches/bias_source.sp, each held to design.py."""
    text = BIAS_SOURCE.read_text()
    found = {
        "ptat": re.search(r"^BIB1 VDD IB1 I = k \* (\S+) \* \(temper \+ 273\.15\)", text, re.M),
        "ib3":  re.search(r"^FIB3 VDD IB3 VRS (\S+)", text, re.M),
        "ib4":  re.search(r"^FIB4 VDD IB4 VRS (\S+)", text, re.M),
    }
    hand = {"ptat": benches.ib_per_kelvin("gm1"),
            "ib3": design.GM3 / design.G1 / design.IDEALITY,
            "ib4": design.GM4 / design.G1 / design.IDEALITY}
    laws = {}
    for name, match in found.items():
        if not match:
            raise DatasheetError(f"{BIAS_SOURCE} has no {name} source")
        laws[name] = float(match.group(1))
        if not math.isclose(laws[name], hand[name], rel_tol=1e-5):
            raise DatasheetError(f"{BIAS_SOURCE}: {name} is {laws[name]}, design.py gives "
                                 f"{hand[name]:.7g}")
    return laws


# ------------------------------------------------------------------------------------------
# Sweeps at tt
# ------------------------------------------------------------------------------------------

def decks(nodeset: str) -> dict[str, str]:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(benches.TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    bode = benches.bode(nodeset, POINTS, "taflay/views/datasheet.py")
    supply = env.from_string(SUPPLY_DECK).render(**benches.decks(nodeset)["psrr"]
                                                 | {"points": POINTS})
    return {"bode": bode, "supply": supply}


def sweep(jobs: int) -> Path:
    """Run the datasheet's decks at tt; their run folders' parent."""
    SWEEPS.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, text in decks(benches.start(EXTRACTED.read_text(), inner=False)).items():
        paths[name] = SWEEPS / f"{name}.sp"
        paths[name].write_text(text)
    config = SWEEPS / "datasheet.toml"
    config.write_text(benches.study_config("datasheet", paths, "taflay/views/datasheet.py"))
    out = SWEEPS / "sim"
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *paths,
                           "--corner", TYPICAL, "--samples", "0", "-j", str(jobs),
                           "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    for name, written in (("bode", "ap.txt"), ("supply", "supply_bp.txt")):
        if not (out / "spec" / name / TYPICAL / written).is_file():
            raise DatasheetError(f"the {name} sweep wrote no {written}\n{done.stdout[-2000:]}"
                                 f"{done.stderr[-2000:]}")
    return out / "spec"


def response(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex I(IOUT) of one sweep's table."""
    path = folder / f"{name}.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise DatasheetError(f"{path} is not frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def peak(frequency: np.ndarray, values: np.ndarray, high: float = 10e6) -> float:
    return float(np.max(np.abs(values[frequency <= high * (1 + 1e-9)])))


def agreement(inputs: Inputs, spec_folder: Path) -> None:
    """The sweeps at tt against runs S and B there, or a refusal."""
    bode, supply = spec_folder / "bode" / TYPICAL, spec_folder / "supply" / TYPICAL
    lp_gain = at_corners(inputs, row_of(inputs, "lp.gain_db"))[TYPICAL]
    lp_peak = at_corners(inputs, row_of(inputs, "psrr.lp_na"))[TYPICAL]
    gains = bias_gains(inputs)[TYPICAL]

    frequency, lp = response(bode, "lp")
    pairs = [("LP gain at 10 kHz (dB)", 20 * math.log10(abs(lp[0])), lp_gain, AGREE_DB, False)]
    frequency, values = response(supply, "supply_lp")
    pairs.append(("PSRR peak, LP (nA)", peak(frequency, values) * 1e9, lp_peak, AGREE_SHARE,
                  True))
    for n in range(1, 5):
        frequency, values = response(bode, f"ib{n}")
        pairs.append((f"IB{n} peak gain", peak(frequency, values), gains[f"ib{n}"],
                      AGREE_SHARE, True))

    for name, swept, run, tolerance, relative in pairs:
        gap = abs(swept / run - 1) if relative else abs(swept - run)
        if gap > tolerance:
            raise DatasheetError(f"{name}: {swept:.5g} in the sweep at tt, {run:.5g} in the "
                                 "runs; were they made from this tree?")


# ------------------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path: Path) -> None:
    """A PNG of 256 colours: full colour takes three times the bytes for the same lines."""
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(COLOURS).save(path, optimize=True)
    size = path.stat().st_size
    if size > PICTURE_SIZE:
        raise DatasheetError(f"{path} takes {size} bytes, over {PICTURE_SIZE}")


def draw_tuning(tune: dict[str, list[tuple[float, float, float]]], title: str,
                path: Path) -> None:
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    k = np.array(benches.TUNING)
    top.loglog(k, k * design.f0() / 1e6, color="grey", linestyle="--", linewidth=1,
               label="eq. (8) x k")
    for corner, points in tune.items():
        top.loglog(k, [point[1] for point in points], marker="o", markersize=3, label=corner)
        bottom.semilogx(k, [point[2] for point in points], marker="o", markersize=3,
                        label=corner)
    top.set_yticks(F0_TICKS, [f"{tick:g}" for tick in F0_TICKS])
    top.set_yticks([], minor=True)
    bottom.set_xticks(K_TICKS, [f"{tick:g}" for tick in K_TICKS])
    bottom.set_xticks([], minor=True)
    top.set_ylabel("f0 (MHz)")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("k, IB1 = IB2 = k x nominal")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    top.legend(fontsize=8)
    top.set_title(title, fontsize=9)
    save(figure, path)


def draw_responses(folder: Path, title: str, path: Path) -> None:
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for name in benches.BODE_RESPONSES:
        frequency, values = response(folder, name)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(values)), label=LABELS[name])
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(values))), label=LABELS[name])
    magnitude.set_ylim(-60, 10)
    magnitude.set_ylabel("|I(IOUT) / I(IN)| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=8, loc="lower left")
    magnitude.set_title(title, fontsize=9)
    save(figure, path)


def draw_supply(folder: Path, limit: float, title: str, path: Path) -> None:
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for name, label in (("supply_lp", "inputs set up for LP"),
                        ("supply_bp", "inputs set up for BP")):
        frequency, values = response(folder, name)
        axis.loglog(frequency, np.abs(values) * 1e9, label=label)
    axis.axhline(limit, color="red", linewidth=1, label=f"psrr rows' limit, {limit:g} nA")
    axis.axvspan(10e6, 100e6, color="grey", alpha=0.15, linewidth=0)
    axis.set_ylabel("|I(IOUT)| (nA) for 10 mV on VDD")
    axis.set_xlabel("frequency (Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    save(figure, path)


def draw_bias(folder: Path, title: str, path: Path) -> None:
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for name in benches.BODE_BIAS:
        frequency, values = response(folder, name)
        axis.loglog(frequency, np.abs(values), label=name.upper())
    axis.axvspan(10e6, 100e6, color="grey", alpha=0.15, linewidth=0)
    axis.set_ylabel("|I(IOUT) / I(IBn)|")
    axis.set_xlabel("frequency (Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------------------
# The document
# ------------------------------------------------------------------------------------------

def pin_table(ports: list[str]) -> Table:
    rows = [[port.upper(), *PIN_ROLES[port]] for port in ports]
    return Table("1.1", "gives the pins in the order of the biquad's .subckt line.",
                 ["Pin", "Direction", "Function"], rows)


def bias_table(laws: dict[str, float]) -> Table:
    ptat = f"k x {laws['ptat'] * 1e9:.5g} nA/K x T"
    law = {"gm1": ptat, "gm2": ptat, "gm3": f"{laws['ib3']:.5g} VT / R",
           "gm4": f"{laws['ib4']:.5g} VT / R"}
    rows = [[f"IB{n}", section_name, law[section_name]]
            + [number(design.bias(section_name, t) * 1e6, 4) for t in TEMPERATURES]
            for n, section_name in enumerate(law, 1)]
    return Table("2.1", "gives each input's law and its hand values at k = 1.",
                 ["Input", "Section", "Law", *[f"{t:g} °C (uA)" for t in TEMPERATURES]], rows)


def corner_table(inputs: Inputs) -> Table:
    rows = [[c["name"], c["process"], c.get("hbt", "typical"), c.get("res", "typical"),
             c.get("cap", "typical"), f"{c['temp']:g}", f"{c['vdd']:g}"]
            for c in inputs.corners]
    return Table("3.1", "gives the five corners.",
                 ["Corner", "MOS", "HBT", "Resistors", "Capacitors", "Temperature (°C)",
                  "VDD (V)"], rows)


def run_table(runs: list[Run]) -> Table:
    return Table("12.1", "names every run that a figure or table of this datasheet comes from.",
                 ["Run", "Commit", "Command", "Output or document"],
                 [[run.name, run.commit, run.command, run.where] for run in runs])


def picture(label: str, file: str, caption: str) -> list[str]:
    return [f"![Figure {label}]({file})", "", f"Figure {label}. {caption}", ""]


def document(inputs: Inputs, runs: dict[str, Run], out: Path, found: dict[str, Path],
             pictures: dict[str, str]) -> str:
    """The datasheet's text; `pictures` holds each plot's file name by its subject."""
    def ours(name: str) -> str:
        return f"{runs[name].command} at commit {runs[name].commit}"

    limit = psrr_limit(inputs)
    worst_own = psrr_worst(inputs)
    worst_tuned = psrr_worst(inputs, "psrr_tune")
    laws = bias_laws()
    width, height, pin_count = lef_abstract(found[LEF])
    tables = {table.number: table for table in checked_tables(inputs)}
    va = tables.get("10.1")
    peaks = thd_peaks(corner_names(inputs))
    lacking = [c for c in corner_names(inputs) if c not in peaks]
    histograms = sorted(STUDIES.glob("corners_mc_*.png"))
    if not histograms:
        raise DatasheetError(f"no histogram {STUDIES}/corners_mc_*.png")

    # the thd row then and now
    thd = at_corners(inputs, [spec for spec in inputs.specs if spec["figure"] == "thd.thd_pct"
                              and not spec.get("samples")][0])
    then = thd_then(corner_names(inputs))
    shifts = [thd[corner] / then[corner] - 1 for corner in then]
    if not shifts:
        raise DatasheetError(f"{NOISE_STUDY}, section 6: no thd_pct at any corner")
    moved = (f"At the thd bench's input, the THD of run S lies {percent(min(shifts))} to "
             f"{percent(max(shifts))} from run N1's at the same corners.")
    room = "stays under" if fits(limit, worst_own) else "does not stay under"
    tuned = "at least" if fits(limit, worst_tuned) else "less than"

    text = [
        "Generated by taflay/views/datasheet.py through `make datasheet`. Edits are lost at "
        "the next run.",
        "",
        "# biquad",
        "",
        "The biquad is a current-mode filter of two VDTAs on SG13G2 with three inputs and one "
        "output. Its bias inputs tune f0 and hold gm over temperature. Every figure names its "
        "run, and section 12 gives each run's commit and command.",
        "",
        "## 1. Function and pins",
        "",
        "Signal currents enter IN1 to IN3 at VCM and their filtered sum leaves through IOUT. "
        "IN2 alone gives the low-pass, IN3 alone the inverted band-pass and IN1 alone the "
        "high-pass. IN1 and IN2 driven together give the band-stop, all three the all-pass. "
        f"Figure 1.1 shows the xschem symbol {found[SYMBOL].name}, "
        f"{file_commit(found[SYMBOL])}.",
        "",
        *picture("1.1", SYMBOL_PICTURE, f"The symbol, drawn from {found[SYMBOL].name} by "
                 f"taflay/views/symbol.py, {file_commit(found[SYMBOL_PICTURE])}."),
        *render(pin_table(pins())),
        VCM_SOURCE,
        "",
        INPUT_SOURCES.format(norton=ohms(benches.NORTON)),
        "",
        "## 2. Bias interface",
        "",
        "Each section's gm is IT / 4VT of its tail, and each tail mirrors its bias input "
        f"1 : {design.TAIL_RATIO['gm1']}. The bias source pushes each current into its pin "
        "from VDD, and benches/bias_source.sp is the benches' ideal one. IB1 and IB2 are "
        "PTAT, so gm1 and gm2 keep their value at every temperature, and k scales both "
        f"together from {min(benches.TUNING):.2f} to {max(benches.TUNING):.2f} to tune f0. "
        "IB3 and IB4 are VT over a resistor of R1's kind and size, so gm3 follows G1 and gm4 "
        f"follows G2 over the sheet's corners. Each law carries 1 / {design.IDEALITY}, the "
        "kit's npn13G2 pair's gm against IT / 4VT at tt.",
        "",
        *render(bias_table(laws)),
        "These are hand values of taflay/design.py, not simulated, with R at 1 / G1. The "
        "benches apply the same laws, where R is an rppd and follows its sheet.",
        "",
        "## 3. Sign-off rows",
        "",
        "The specification judges every row at five corners of signoff/biquad.limits.toml. "
        "The room of a value is its distance to the nearer limit, as a share of the band or of "
        "a lone limit, and negative past it. Every row holds with the sources of section 1.",
        "",
        *render(corner_table(inputs)),
        *render(tables["3.2"]),
        SUPPLY_CONDITION,
        "",
        *render(tables["3.3"]),
        *render(tables["3.4"]),
        NOTCH_CONDITION,
        "",
        "## 4. Tuning",
        "",
        "The tune bench scales IB1 and IB2 together by k and reads f0 and Q from the band-pass "
        "at each k of the tuning list. Figure 4.1 gives both at the five corners from the tune "
        "bench's lines of run S, with eq. (8) times k in grey. Table 3.2 holds the tuning "
        "rows.",
        "",
        *picture("4.1", pictures["tuning"], f"f0 and Q against k, run S, {ours('S')}."),
        *render(tables["4.1"]),
        "A slope of 1 is f0 in proportion to k.",
        "",
        "## 5. Responses at tt",
        "",
        "Figure 5.1 gives the five responses of the extracted biquad at tt from sweep D, 1 A "
        "into each driven input. Tables 3.2 and 3.4 give the rows of the LP gain and of the "
        "HP, BS and AP responses at the five corners.",
        "",
        *picture("5.1", pictures["responses"], f"The five responses at tt, sweep D, "
                 f"{ours('D')}."),
        "## 6. Mismatch",
        "",
        f"Run C1 of the study {study_title(MC_STUDY)} drew mismatch samples at every corner. "
        "Table 6.1 "
        "gives each sampled row's mean, σ and mean ± 3σ with the room to each limit, read "
        "from the study's section 6. Figures 6.1 to "
        f"6.{len(histograms)} are the study's histograms of run C1, with the limits in red.",
        "",
        *render(Table("6.1", "gives the sampled rows of run C1.", *mismatch())),
    ]
    for index, path in enumerate(histograms, 1):
        row = path.stem.removeprefix("corners_mc_")
        text += picture(f"6.{index}", os.path.relpath(path, out.parent),
                        f"{row} at the five corners, run C1, {ours('C1')}.")
    text += [
        "## 7. Supply rejection",
        "",
        "The psrr rows hold the peak |I(IOUT)| for 10 mV on VDD over 10 kHz to 10 MHz. "
        "Figure 7.1 gives it against frequency at tt from sweep D, with the driven input seen "
        "through the psrr bench's Norton resistance, for LP on IN2 and for BP on IN3. The grey "
        "band lies outside the rows' band. Table 3.2 gives the rows at the five corners.",
        "",
        *picture("7.1", pictures["supply"], f"|I(IOUT)| for 10 mV on VDD at tt, sweep D, "
                 f"{ours('D')}."),
        "## 8. Bias inputs",
        "",
        *render(tables["8.1"]),
        "Figure 8.1 gives each input's gain against frequency at tt from sweep D.",
        "",
        *picture("8.1", pictures["bias"], f"|I(IOUT) / I(IBn)| at tt, sweep D, {ours('D')}."),
        "A bias source carries ripple from its own supply onto its output current. The four "
        "inputs and the biquad's own response to VDD share the psrr rows' limit at IOUT, so "
        f"each input may take {100 * RIPPLE_SHARE:g} % of it. All four at that ripple and in "
        f"phase take {400 * RIPPLE_SHARE:g} %, and with the biquad's own greatest at k = 1, "
        f"that of psrr_lp and psrr_bp in Table 3.2, the output {room} the limit. Over the "
        "tuning range the biquad's own greatest is that of psrr_lp_tune and psrr_bp_tune, "
        f"which leaves the four inputs together {tuned} {400 * RIPPLE_SHARE:g} % of the "
        "limit. Table 8.1 gives the gains at k = 1 only, and so Table 8.2 holds there.",
        "",
        *render(tables["8.2"]),
        "## 9. Noise, distortion, area and supply",
        "",
        "The noise and thd rows of Table 3.4 give the output noise over 10 kHz to 10 MHz and "
        f"the THD at {benches.THD_PEAK.removesuffix('u')} uA peak into IN2. The input range "
        "runs from the input-referred noise in_na, the noise over the LP gain, to the input "
        "peak at which THD reaches 1 %. The dynamic range DR is that peak over √2 over in_na. "
        "The figure of merit is "
        f"P / (N f0 DR) with N = {POLES} poles, P = VDD x the supply current of Table 3.2 "
        "and f0 from Table 3.2.",
        "",
        *render(tables["9.1"]),
        NOISE_CONDITION.format(study=study_title(NOISE_STUDY)),
        "",
        f"The 1 % peaks are read from section 6 of the study {study_title(NOISE_STUDY)}, runs N1 "
        "and N2, "
        "at the commit of section 12, and are not measured again here. "
        + moved + (f" The study gives no peak at {', '.join(lacking)}." if lacking else ""),
        "",
        *render(tables["9.2"]),
        "## 10. Model and abstract",
        "",
    ]
    if va:
        model_s, extracted_s = va_times(inputs.run)
        text += ["The va bench runs the LP, BP and HP sweeps on the Verilog-A model "
                 "models/biquad.va and on the extracted biquad.", "", *render(va),
                 f"In run S the model's three sweeps took {model_s:.3g} s of CPU time and the "
                 f"extracted biquad's {extracted_s:.3g} s, {extracted_s / model_s:.0f} times "
                 "as long. The times vary from run to run and are not compared in CI.", ""]
    else:
        text += ["signoff/biquad.toml holds no row of the va bench, so run S gives no "
                 "agreement of the Verilog-A model.", ""]
    text += [
        f"The LEF abstract {found[LEF].name}, {file_commit(found[LEF])}, holds the biquad as "
        "one block. Table 10.2 gives its size and pins, and Figure 10.1 draws it.",
        "",
        *render(Table("10.2", "gives the abstract's MACRO biquad.",
                      ["Width (um)", "Height (um)", "Pins"],
                      [[number(width), number(height), str(pin_count)]])),
        *picture("10.1", LEF_PICTURE, f"The abstract, drawn from {found[LEF].name} by "
                 f"taflay/views/lef.py, {file_commit(found[LEF_PICTURE])}."),
        "## 11. Open items",
        "",
        *render(Table("11.1", f"lists the items of signoff/pending at commit "
                      f"{runs['S'].commit}.", ["Item", "What is open"],
                      [[escape(key), escape(reason)] for key, reason in pending()])),
        "## 12. Runs",
        "",
        "Runs S, B and D are of the commit named. `make datasheet` refuses a tree whose design "
        f"sources ({', '.join(SOURCES)}, {OWN} left out) differ from that commit, and a run S "
        "whose netlists and bench decks differ from the tree's. It also holds sweep D to runs "
        "S and B at tt. In CI, `make check-datasheet` writes the tables of runs S and B again "
        "from CI's own runs and fails on any figure that differs. The study runs are not made "
        "again. The views of sections 1 and 10 name the commit that last changed each.",
        "",
        *render(run_table(list(runs.values()))),
    ]
    return "\n".join(text).rstrip("\n") + "\n"


def shown(folder: Path) -> str:
    """A folder as the project's root names it, where it lies below it."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def write(out: Path, run: Path, bias: Path, jobs: int) -> list[Path]:
    """The datasheet and its plots; refuses a changed tree or runs of another design."""
    changed = changed_sources()
    if changed:
        raise DatasheetError(f"the design sources {', '.join(changed)} differ from commit "
                             f"{commit()}. Commit them first.")
    stale = stale_inputs(run)
    if stale:
        raise DatasheetError(f"{run} was run on other {', '.join(stale)} than the tree's")
    inputs = load(run, bias, CONFIG)
    found = views(out)
    head = commit()
    runs = {
        "S": Run("S", head, "`signoff run signoff/biquad.toml`", shown(run)),
        "B": Run("B", head, "`make bias-gain`", shown(bias)),
        "D": Run("D", head, "`make datasheet`", shown(SWEEPS / "sim")),
    }
    studies = study_runs(MC_STUDY) | study_runs(NOISE_STUDY)
    for name in ("C1", "N1", "N2"):
        if name not in studies:
            raise DatasheetError(f"no run {name} with a commit in the studies' section 2")
        runs[name] = studies[name]

    # sweeps and their agreement
    folder = sweep(jobs)
    agreement(inputs, folder)

    # plots
    pictures = {subject: f"{out.stem}_{subject}.png"
                for subject in ("tuning", "responses", "supply", "bias")}
    draw_tuning(tuning(inputs), f"run S, commit {head}, signoff run signoff/biquad.toml",
                out.parent / pictures["tuning"])
    swept = f"sweep D, commit {head}, make datasheet"
    draw_responses(folder / "bode" / TYPICAL, f"extracted biquad at tt, {swept}",
                   out.parent / pictures["responses"])
    draw_supply(folder / "supply" / TYPICAL, psrr_limit(inputs), f"10 mV on VDD at tt, {swept}",
                out.parent / pictures["supply"])
    draw_bias(folder / "bode" / TYPICAL, f"bias inputs at tt, {swept}",
              out.parent / pictures["bias"])

    # the text, held to the runs as CI holds it
    out.write_text(document(inputs, runs, out, found, pictures))
    problems, _ = check(out, run, bias, CONFIG)
    if problems:
        raise DatasheetError(f"the written tables differ from the runs: {problems[0]}")
    return [out] + [out.parent / name for name in pictures.values()]


# ------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------

def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.views.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write the datasheet and its plots")
    checker = commands.add_parser("check", help="hold the datasheet's run tables to the runs")
    for command in (writer, checker):
        command.add_argument("datasheet", type=Path)
        command.add_argument("run", type=Path, help="folder of signoff run signoff/biquad.toml")
        command.add_argument("bias", type=Path, help="folder of make bias-gain")
    writer.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    if args.command == "write":
        try:
            written = write(args.datasheet.resolve(), args.run, args.bias, args.jobs)
        except (DatasheetError, margins.MarginError, OSError) as error:
            print(f"datasheet: error: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")
        return 0

    try:
        problems, figures = check(args.datasheet, args.run, args.bias, CONFIG)
    except (DatasheetError, margins.MarginError, OSError) as error:
        print(f"  {error}")
        print("datasheet: FAIL, no verdict")
        return 1
    for problem in problems:
        print(f"  {problem}")
    if problems:
        print(f"datasheet: FAIL, {len(problems)} difference(s) between {args.datasheet} and "
              f"{args.run}, {args.bias}")
        return 1
    print(f"datasheet: PASS, {figures} figures of {args.datasheet} as {args.run} and "
          f"{args.bias} give them")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
