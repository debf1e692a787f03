# ==========================================================================================
# taflay/stat.py: process and mismatch drawn together at tt
# ==========================================================================================
"""The kit's _stat sections draw the process once a run but load the plain device files, and
its _mismatch sections load the device files that draw each instance. A combined section takes
the parameters and statistical file of the first and the device files of the second, so that
one seed draws both. signoff sim can't select such a section, so the bench decks run here."""
from __future__ import annotations

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from taflay.margins import Limits, MarginError, tables as margins_tables, values as signoff_values

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "signoff" / "biquad.toml"
NETLIST   = ROOT / "build" / "extracted" / "biquad.spice"
BENCHES   = ROOT / "build" / "benches"
TEMP      = 27        # C, the tt corner
VDD       = 3.3       # V
TIMEOUT   = 600       # s, one run
JOBS      = 2         # runs at once
TOLERANCE = 1e-6      # relative, an own deck against signoff's run of the same draw
VISIBLE   = 1e-6      # relative sigma, above the 1e-9 that the kit states for a fixed one
KIT       = "ihp-sg13g2"
CORNERS   = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")

# The figures that each bench prints for a binding row
FIGURES = {
    "bp":   ("f0_mhz", "q"),
    "lp":   ("gain_db",),
    "psrr": ("lp_na", "bp_na"),
    "op":   ("idd_ua",),
}

# The sets of draws: none, signoff's mismatch samples, the kit's _stat, and both together
SETS  = ("typical", "mismatch", "process", "both")
TITLE = {"typical": "tt, no draw", "mismatch": "mismatch alone", "process": "process alone",
         "both": "process and mismatch"}


class StatError(ValueError):
    """A kit file, deck, run or table that cannot be read or used."""


class RunFailure(StatError):
    """A run that gave no usable figure."""


@dataclass(frozen=True)
class Device:
    name: str       # the combined section is NAME_process_mismatch
    file: str       # the kit's corner file
    typical: str    # its typical section, followed by _mismatch and _stat


# In the order of signoff's header, so that the process draws fall as the kit's _stat give them
DEVICES = (
    Device("moslv", "cornerMOSlv.lib", "mos_tt"),
    Device("moshv", "cornerMOShv.lib", "mos_tt"),
    Device("res",   "cornerRES.lib",   "res_typ"),
    Device("cap",   "cornerCAP.lib",   "cap_typ"),
    Device("hbt",   "cornerHBT.lib",   "hbt_typ"),
)


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StatError("PDK_ROOT is not set, so there are no kit models")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise StatError(f"no kit models at {path}")
    return path


def combined_name(device: Device) -> str:
    return f"{device.name}_process_mismatch"


# ------------------------------------------------------------------------------------------
# Kit sections
# ------------------------------------------------------------------------------------------
OPEN      = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
CLOSE     = re.compile(r"^\s*\.endl(?:\s+(\S+))?\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDE   = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
GAUSS     = re.compile(r"gauss\(\s*(\w+)_norm\s*,\s*([-+0-9.eE]+)\s*,\s*num_sigmas\s*\)",
                       re.IGNORECASE)


@dataclass
class Section:
    name: str
    parameters: dict[str, str]
    lines: list[str]
    includes: list[str]


def sections(text: str, source: str) -> dict[str, Section]:
    """Every .lib section of a corner file. Only parameters of one term and includes may stand
    inside a section, and only comments outside."""
    found: dict[str, Section] = {}
    current: Section | None = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        where = f"{source} line {number}"

        opening = OPEN.match(line)
        if opening:
            if current is not None:
                raise StatError(f"{where}: section {opening[1]} opens inside {current.name}")
            if opening[1].lower() in found:
                raise StatError(f"{where}: section {opening[1]} opens a second time")
            current = Section(opening[1].lower(), {}, [], [])
            continue
        if current is None:
            raise StatError(f"{where}: {stripped!r} stands outside every section")

        closing = CLOSE.match(line)
        if closing:
            if closing[1] and closing[1].lower() != current.name:
                raise StatError(f"{where}: .endl {closing[1]} closes {current.name}")
            found[current.name] = current
            current = None
            continue

        parameter = PARAMETER.match(line)
        include = INCLUDE.match(line)
        if parameter:
            current.parameters[parameter[1].lower()] = parameter[2]
            current.lines.append(stripped)
        elif include:
            current.includes.append(include[1].strip('"'))
        else:
            raise StatError(f"{where}: unparsed line {stripped!r}")
    if current is not None:
        raise StatError(f"{source}: section {current.name} is never closed")
    return found


def section(found: dict[str, Section], name: str, source: str) -> Section:
    if name not in found:
        raise StatError(f"{source} has no section {name}")
    return found[name]


def numeric(text: str | None, where: str) -> float | None:
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise StatError(f"{where}: {text!r} is not a number") from None


def centre(stat: Section, mismatch: Section, source: str):
    """The _stat section must centre its draws where the _mismatch section sets its values."""
    centred = {}
    for name, value in stat.parameters.items():
        centred[name[:-len("_norm")] if name.endswith("_norm") else name] = value
    for name in sorted(set(centred) | set(mismatch.parameters)):
        drawn = numeric(centred.get(name), f"{source} {stat.name} {name}")
        fixed = numeric(mismatch.parameters.get(name), f"{source} {mismatch.name} {name}")
        if drawn is None or fixed is None or drawn != fixed:
            raise StatError(f"{source}: {stat.name} centres {name} on {drawn}, "
                            f"{mismatch.name} sets it to {fixed}")


def device_sections(device: Device, models: Path) -> tuple[Section, Section, Section]:
    """The typical, _mismatch and _stat sections of one device's corner file."""
    source = models / device.file
    try:
        text = source.read_text()
    except OSError as error:
        raise StatError(f"cannot read {source}: {error.strerror}") from None
    found = sections(text, device.file)
    return (section(found, device.typical, device.file),
            section(found, f"{device.typical}_mismatch", device.file),
            section(found, f"{device.typical}_stat", device.file))


def combined(device: Device, models: Path) -> list[str]:
    """The combined section of one device, its includes named by absolute path."""
    typical, mismatch, stat = device_sections(device, models)
    centre(stat, mismatch, device.file)

    drawn = [name for name in stat.includes if name not in typical.includes]
    if not drawn:
        raise StatError(f"{device.file}: {stat.name} includes no file beyond {typical.name}'s")
    if not mismatch.includes:
        raise StatError(f"{device.file}: {mismatch.name} includes no file")

    name = combined_name(device)
    return [f".LIB {name}",
            f"* {device.file} {stat.name}: the process, drawn once a run",
            *(f"  {line}" for line in stat.lines),
            *(f"  .include {models / file}" for file in drawn),
            f"* {device.file} {mismatch.name}: the devices, drawn once an instance",
            *(f"  .include {models / file}" for file in mismatch.includes),
            f".ENDL {name}",
            ""]


def write_models(path: Path, models: Path, devices=DEVICES) -> Path:
    lines = [f"* Generated by taflay.stat from the kit's corner files in {models}; do not edit.",
             ""]
    for device in devices:
        lines += combined(device, models)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def stated(device: Device, models: Path) -> dict[str, float]:
    """Parameter -> the relative sigma that the statistical file of its _stat section states.
    A gauss call that the pattern does not read is left out, so its parameter shows no sigma."""
    typical, _, stat = device_sections(device, models)
    out = {}
    for file in stat.includes:
        if file in typical.includes:
            continue
        for line in (models / file).read_text().splitlines():
            if line.lstrip().startswith("*"):
                continue
            for name, sigma in GAUSS.findall(line):
                out[name.lower()] = float(sigma)
    return out


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------
OWN = re.compile(r"^\s*\.(lib|include|inc|temp|option\s+seed)\b", re.IGNORECASE)

# Two equal devices a kind: their ratio is 1 unless each instance draws its own mismatch
PAIRS = """\
VG   g  0 1.2
VD1  d1 0 1.65
VD2  d2 0 1.65
XM1  d1 g 0 0 sg13_hv_nmos w=2u l=4u
XM2  d2 g 0 0 sg13_hv_nmos w=2u l=4u
VR1  r1 0 1
VR2  r2 0 1
XR1  r1 0 0 rppd w=1u l=10u
XR2  r2 0 0 rppd w=1u l=10u
VB   b  0 0.75
VC1  c1 0 1.5
VC2  c2 0 1.5
XQ1  c1 b 0 0 npn13G2 nx=1
XQ2  c2 b 0 0 npn13G2 nx=1"""
RATIOS = {"mos_ratio": "i(vd1) / i(vd2)", "res_ratio": "i(vr1) / i(vr2)",
          "hbt_ratio": "i(vc1) / i(vc2)"}


def header(set_name: str, seed: int, models: Path, combined_file: Path) -> list[str]:
    """The model, seed, temperature and supply lines of one run, in signoff's order."""
    if set_name == "both":
        libraries = [f".lib {combined_file} {combined_name(d)}" for d in DEVICES]
    elif set_name in ("typical", "mismatch", "process"):
        tail = {"typical": "", "mismatch": "_mismatch", "process": "_stat"}[set_name]
        libraries = [f".lib {models / d.file} {d.typical}{tail}" for d in DEVICES]
    else:
        raise StatError(f"no set {set_name!r}; the sets are {', '.join(SETS)}")
    return libraries + [f".lib {models / 'cornerDIO.lib'} dio_tt",
                        f".include {models / 'sg13g2_bondpad.lib'}",
                        f".option seed={seed}",
                        f".temp {TEMP}",
                        f".param vdd={VDD}"]


def deck(bench: str, text: str, head: list[str], netlist: Path, root: Path = ROOT) -> str:
    """A rendered bench with head and the netlist in place of its title; $ROOT resolved."""
    body = []
    for number, line in enumerate(text.splitlines()[1:], 2):
        if INCLUDE.match(line) and "$ROOT/" in line:
            body.append(line.replace("$ROOT", str(root)))
        elif OWN.match(line):
            raise StatError(f"the {bench} deck sets its own models or corner at line {number}: "
                            f"{line.strip()!r}")
        elif "$ROOT" in line:
            raise StatError(f"the {bench} deck names $ROOT outside an include at line {number}")
        else:
            body.append(line)

        # ten digits, as signoff's logs print them
        if line.strip().lower() == ".control":
            body.append("set numdgt=10")
    if not any(line.strip() and not line.lstrip().startswith("*") for line in body):
        raise StatError(f"the {bench} deck is empty")
    return "\n".join([f"* {bench} at tt, {VDD} V, {TEMP} C", *head, f".include {netlist}",
                      *body, ""])


def draws_deck(head: list[str], names: list[str]) -> str:
    """A deck that prints each named parameter as drawn and the ratio of each equal pair."""
    sources = [f"V{index} p{index} 0 {{{name}}}" for index, name in enumerate(names)]
    loads = [f"R{index} p{index} 0 1" for index in range(len(names))]
    reads = [f"let {name} = v(p{index})" for index, name in enumerate(names)]
    ratios = [f"let {name} = {formula}" for name, formula in RATIOS.items()]
    return "\n".join(["* the draws of one seed", *head, *sources, *loads, PAIRS,
                      ".control", "set num_threads=1", "set numdgt=10", "op", *reads, *ratios,
                      f"print {' '.join(names)} {' '.join(RATIOS)}", ".endc", ".end", ""])


def process_names(models: Path) -> list[str]:
    """The process parameters that the _mismatch sections fix and the _stat sections draw."""
    names = []
    for device in DEVICES:
        names += list(device_sections(device, models)[1].parameters)
    return names


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------
LOG    = "run.log"
EXIT   = "exit"
ERROR  = re.compile(r"^\s*error\b|\bfailed!|simulation interrupted", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def spiceinit(models: Path) -> Path:
    path = models.parent / ".spiceinit"
    if not path.is_file():
        raise StatError(f"no kit .spiceinit at {path}")
    return path


def simulate(folder: Path, text: str, init: Path):
    """One ngspice process in its own folder, beside a copy of the kit's .spiceinit. The log
    and the exit status are left for the table."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    shutil.copyfile(init, folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT)
    environment.pop("SPICE_USERINIT_DIR", None)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT, env=environment)
        log, status = done.stdout + done.stderr, str(done.returncode)
    except subprocess.TimeoutExpired as error:
        # the partial output comes back as bytes even with text=True
        partial = error.stdout or b""
        log = partial.decode(errors="replace") if isinstance(partial, bytes) else partial
        status = f"ran past {TIMEOUT} s"
    except FileNotFoundError:
        raise StatError("ngspice not found") from None
    (folder / LOG).write_text(log)
    (folder / EXIT).write_text(status + "\n")


def run_all(jobs: list[tuple[Path, str]], init: Path, cores: int = JOBS):
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        for done in [pool.submit(simulate, folder, text, init) for folder, text in jobs]:
            done.result()


def folder(out: Path, set_name: str, bench: str, seed: int) -> Path:
    return out / set_name / bench / f"seed_{seed}"


def outcome(run: Path, names) -> dict[str, float]:
    """The named figures of one run folder, or RunFailure with the reason."""
    try:
        text = (run / LOG).read_text(errors="replace")
    except OSError:
        raise RunFailure("no log") from None
    try:
        status = (run / EXIT).read_text().strip()
    except OSError:
        raise RunFailure("no exit status") from None
    if status != "0":
        raise RunFailure(f"ngspice exit {status}")
    error = ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise RunFailure(f"ngspice reported {line!r}")

    printed: dict[str, list[str]] = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name.lower(), []).append(value)
    figures = {}
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise RunFailure(f"printed {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise RunFailure(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise RunFailure(f"{name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def seeds(text: str) -> list[int]:
    """'1-100' or '3' or '1,4,9'."""
    out = []
    try:
        for part in text.split(","):
            low, _, high = part.partition("-")
            out += range(int(low), int(high or low) + 1)
    except ValueError:
        raise StatError(f"{text!r} is not a list of seeds") from None
    if not out or min(out) < 1:
        raise StatError(f"{text!r} names no seed of 1 or more")
    if len(set(out)) != len(out):
        raise StatError(f"{text!r} names a seed twice")
    return out


def chosen_seeds(set_name: str, text: str) -> list[int]:
    """The typical set draws nothing, so it runs once."""
    return [1] if set_name == "typical" else seeds(text)


# ------------------------------------------------------------------------------------------
# Limits and corners
# ------------------------------------------------------------------------------------------
# A row judged on these statistics bounds a yield or a spread, not each value
NOT_A_VALUE = ("mean", "sigma", "sigma/mean")


def rows(config: Path, root: Path = ROOT) -> list[dict]:
    """Every [[spec]] of a configuration and the files it includes."""
    try:
        return [spec for _, spec in margins_tables(config, "spec", root)]
    except MarginError as error:
        raise StatError(str(error)) from None


def limits(path: Path = CONFIG, root: Path = ROOT) -> dict[str, Limits]:
    """Figure -> the tightest band of its binding rows."""
    out: dict[str, Limits] = {}
    for spec in rows(path, root):
        if spec.get("stretch") or spec.get("statistic") in NOT_A_VALUE:
            continue
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise StatError(f"row {spec.get('name')} of {path} has no limit")
        was = out.get(spec["figure"], Limits(None, None))
        out[spec["figure"]] = Limits(
            low if was.low is None else was.low if low is None else max(low, was.low),
            high if was.high is None else was.high if high is None else min(high, was.high))
    return out


def outside(band: Limits | None, value: float) -> bool:
    if band is None:
        return False
    return ((band.low is not None and value < band.low) or
            (band.high is not None and value > band.high))


def signoff_table(table: Path, config: Path = CONFIG, root: Path = ROOT):
    """From signoff's values.csv: figure -> corner -> value, and figure -> sample -> value, for
    the figures of this study. Rows of other figures are read but not kept."""
    figure_of = {spec["name"]: spec["figure"] for spec in rows(config, root)}
    wanted = {f"{bench}.{name}" for bench, names in FIGURES.items() for name in names}
    try:
        read = signoff_values(table)
    except MarginError as error:
        raise StatError(str(error)) from None
    corners: dict[str, dict[str, float]] = {}
    samples: dict[str, dict[int, float]] = {}
    for row, places in read.items():
        if row not in figure_of:
            raise StatError(f"{table} names row {row}, which {config} lacks")
        figure = figure_of[row]
        if figure not in wanted:
            continue
        for where, value in places:
            sample = re.fullmatch(r"tt sample (\d+)", where)
            if sample:
                samples.setdefault(figure, {})[int(sample[1])] = value
            elif where in CORNERS:
                seen = corners.setdefault(figure, {})
                if where in seen and seen[where] != value:
                    raise StatError(f"{table}: two values of {figure} at {where}")
                seen[where] = value
            else:
                raise StatError(f"{table}: row {row} at {where!r}, not a corner or tt sample")
    return corners, samples


def corner_range(corners: dict[str, dict[str, float]], figure: str, table: Path):
    """(least, its corner), (greatest, its corner) of the five corners; the earlier corner of
    equals, in signoff's order."""
    found = corners.get(figure, {})
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise StatError(f"{table} has no {figure} at {', '.join(missing)}")
    ordered = [(found[corner], corner) for corner in CORNERS]
    return min(ordered, key=lambda item: item[0]), max(ordered, key=lambda item: item[0])


# ------------------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Spread:
    figure: str
    count: int
    mean: float
    sigma: float
    least: tuple[float, int]
    greatest: tuple[float, int]
    outside: list[tuple[int, float]]
    failed: list[tuple[int, str]]


def spread(figure: str, samples: dict[int, float], failed: dict[int, str],
           band: Limits | None) -> Spread:
    """Mean, sigma (n - 1), least and greatest with their seeds, the lower seed of equals."""
    ordered = sorted(samples.items())
    if len(ordered) < 2:
        raise StatError(f"{figure}: {len(ordered)} good samples, two are needed")
    values_only = [value for _, value in ordered]
    low = min(ordered, key=lambda item: item[1])
    high = max(ordered, key=lambda item: (item[1], -item[0]))
    return Spread(figure, len(ordered), statistics.fmean(values_only),
                  statistics.stdev(values_only), (low[1], low[0]), (high[1], high[0]),
                  [(seed, value) for seed, value in ordered if outside(band, value)],
                  sorted(failed.items()))


def crossings(result: Spread, band: Limits | None) -> list[str]:
    """Where mean - 3 sigma and mean + 3 sigma pass the band; none when both hold."""
    if band is None:
        raise StatError(f"{result.figure} has no binding row to judge its 3 sigma by")
    low, high = result.mean - 3 * result.sigma, result.mean + 3 * result.sigma
    found = []
    if band.low is not None and low < band.low:
        found.append(f"under {number(band.low)} by {number(band.low - low)}")
    if band.high is not None and high > band.high:
        found.append(f"over {number(band.high)} by {number(high - band.high)}")
    return found


def gather(out: Path, set_name: str, chosen: list[int]):
    """Figure -> seed -> value, and figure -> seed -> the reason its run failed."""
    found: dict[str, dict[int, float]] = {}
    failed: dict[str, dict[int, str]] = {}
    for bench, names in FIGURES.items():
        for seed in chosen:
            try:
                figures = outcome(folder(out, set_name, bench, seed), names)
            except RunFailure as failure:
                for name in names:
                    failed.setdefault(f"{bench}.{name}", {})[seed] = str(failure)
                continue
            for name, value in figures.items():
                found.setdefault(f"{bench}.{name}", {})[seed] = value
    return found, failed


# ------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------
def number(value: float) -> str:
    return f"{value:.5g}"


def band_text(band: Limits | None) -> str:
    if band is None:
        return "none"
    return (f"{'' if band.low is None else number(band.low)}.."
            f"{'' if band.high is None else number(band.high)}")


def failed_runs(failed: dict[str, dict[int, str]]) -> list[tuple[str, int, str]]:
    """(bench, seed, reason) once a run, though each of its figures names it."""
    runs = {}
    for figure, by_seed in failed.items():
        for seed, reason in by_seed.items():
            runs[(figure.split(".")[0], seed)] = reason
    return [(bench, seed, reason) for (bench, seed), reason in sorted(runs.items())]


def table_lines(set_name: str, chosen: list[int], found, failed, band: dict[str, Limits],
                corners, typical, corner_file: Path):
    """The table's lines and the problems that void it."""
    lines = [f"{TITLE[set_name]} at tt, {TEMP} C, {VDD} V, seeds {seeds_text(chosen)}. Sigma "
             "with n - 1, least and greatest with their seed, beside the five corners of "
             f"{corner_file}.", "",
             "| figure | limits | good | failed | mean | sigma | least (seed) | greatest (seed) "
             "| mean - 3 sigma | mean + 3 sigma | 3 sigma against limits | corners' least "
             "| corners' greatest | 6 sigma over the corners' span |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|"]
    problems, beyond = [], []
    for bench, names in FIGURES.items():
        for name in names:
            figure = f"{bench}.{name}"
            limit = band.get(figure)
            try:
                result = spread(figure, found.get(figure, {}), failed.get(figure, {}), limit)
                judged = crossings(result, limit)
                low, high = corner_range(corners, figure, corner_file)
            except StatError as error:
                problems.append(str(error))
                continue
            span = high[0] - low[0]
            share = f"{6 * result.sigma / span:.0%}" if span else "no span"
            lines.append(
                f"| {figure} | {band_text(limit)} | {result.count} | {len(result.failed)} "
                f"| {number(result.mean)} | {result.sigma:.3g} "
                f"| {number(result.least[0])} ({result.least[1]}) "
                f"| {number(result.greatest[0])} ({result.greatest[1]}) "
                f"| {number(result.mean - 3 * result.sigma)} "
                f"| {number(result.mean + 3 * result.sigma)} | {', '.join(judged) or 'inside'} "
                f"| {number(low[0])} ({low[1]}) | {number(high[0])} ({high[1]}) | {share} |")
            beyond += [f"{figure} seed {seed}: {number(value)}" for seed, value in result.outside]

    runs = failed_runs(failed)
    lines += ["", f"Failed runs: {len(runs)}."]
    lines += [f"- {bench} seed {seed}: {reason}" for bench, seed, reason in runs]
    lines += [f"Samples outside a limit: {len(beyond)}."]
    lines += [f"- {line}" for line in beyond]

    lines += ["", f"The own decks without a draw beside signoff's tt of {corner_file}, "
              "the same deck and models.", "",
              "| figure | own deck | signoff | relative difference |", "|---|---:|---:|---:|"]
    for bench, names in FIGURES.items():
        for name in names:
            figure = f"{bench}.{name}"
            theirs = corners.get(figure, {}).get("tt")
            ours = typical.get(figure)
            if theirs is None or not isinstance(ours, float):
                shown = "missing" if theirs is None else number(theirs)
                problems.append(f"{figure} at tt: own deck {ours or 'not run'}, signoff {shown}")
                continue
            difference = (ours - theirs) / abs(theirs) if theirs else ours - theirs
            lines.append(f"| {figure} | {ours:.8g} | {theirs:.8g} | {difference:.1e} |")
            if abs(difference) > TOLERANCE:
                problems.append(f"{figure} at tt: the own deck gives {ours:.8g}, signoff "
                                f"{theirs:.8g}")
    return lines, problems, runs


def seeds_text(chosen: list[int]) -> str:
    if chosen == list(range(chosen[0], chosen[0] + len(chosen))):
        return f"{chosen[0]} to {chosen[-1]}"
    return ", ".join(str(seed) for seed in chosen)


# ------------------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------------------
def command_run(args) -> int:
    models = kit_models()
    combined_file = (args.out / "models.lib").resolve()
    if args.set == "both":
        write_models(combined_file, models)
    texts = {}
    for bench in FIGURES:
        try:
            texts[bench] = (args.benches / f"{bench}.sp").read_text()
        except OSError as error:
            raise StatError(f"cannot read the {bench} deck: {error.strerror}") from None
    if not args.netlist.is_file():
        raise StatError(f"no netlist {args.netlist}")
    chosen = chosen_seeds(args.set, args.seeds)
    jobs = [(folder(args.out, args.set, bench, seed),
             deck(bench, text, header(args.set, seed, models, combined_file),
                  args.netlist.resolve()))
            for bench, text in texts.items() for seed in chosen]

    # every run starts from an empty folder, as signoff's do
    shutil.rmtree(args.out / args.set, ignore_errors=True)
    run_all(jobs, spiceinit(models), args.jobs)
    print(f"{TITLE[args.set]}: {len(jobs)} runs in {args.out / args.set}")
    return 0


def command_draws(args) -> int:
    """The combined sections draw the process exactly as the kit's _stat sections do, and each
    instance's mismatch, which the _stat sections leave out."""
    models = kit_models()
    combined_file = (args.out / "models.lib").resolve()
    write_models(combined_file, models)
    names = process_names(models)
    sigmas = {}
    for device in DEVICES:
        sigmas.update(stated(device, models))
    chosen = seeds(args.seeds)
    if len(chosen) < 2:
        raise StatError("the draws need two seeds at least")
    shutil.rmtree(args.out / "draws", ignore_errors=True)
    jobs = [(args.out / "draws" / set_name / f"seed_{seed}",
             draws_deck(header(set_name, seed, models, combined_file), names))
            for set_name in ("process", "both") for seed in chosen]
    run_all(jobs, spiceinit(models), args.jobs)

    got = {(set_name, seed): outcome(args.out / "draws" / set_name / f"seed_{seed}",
                                     [*names, *RATIOS])
           for set_name in ("process", "both") for seed in chosen}
    problems = []
    for seed in chosen:
        for name in names:
            kit, ours = got["process", seed][name], got["both", seed][name]
            if kit != ours:
                problems.append(f"seed {seed} {name}: the kit's _stat draws {kit}, "
                                f"the combined section {ours}")
        for ratio in RATIOS:
            if got["process", seed][ratio] != 1:
                problems.append(f"seed {seed} {ratio}: {got['process', seed][ratio]} with the "
                                "kit's _stat, which draws no mismatch")
            if got["both", seed][ratio] == 1:
                problems.append(f"seed {seed} {ratio}: exactly 1, so no mismatch was drawn")
    for ratio in RATIOS:
        if len({got["both", seed][ratio] for seed in chosen}) < len(chosen):
            problems.append(f"{ratio} repeats between seeds")
    for name in names:
        series = [got["both", seed][name] for seed in chosen]
        if sigmas.get(name, 0) > VISIBLE and len(set(series)) < len(chosen):
            problems.append(f"{name} repeats between seeds though its sigma is {sigmas[name]}")

    print(f"{len(names)} process parameters and {len(RATIOS)} equal pairs at "
          f"{len(chosen)} seeds, the kit's _stat against the combined sections.")
    print()
    print("| parameter | mean | stated sigma | drawn sigma |")
    print("|---|---:|---:|---:|")
    for name in [*names, *RATIOS]:
        series = [got["both", seed][name] for seed in chosen]
        middle = statistics.fmean(series)
        relative = statistics.stdev(series) / abs(middle) if middle else math.nan
        shown = sigmas.get(name)
        shown = "none" if shown is None else f"{shown:.4g}"
        print(f"| {name} | {middle:.5g} | {shown} | {relative:.4g} |")
    for problem in problems:
        print(f"draws: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_compare(args) -> int:
    """Signoff's own samples against the mismatch-alone runs of the same seeds."""
    _, samples = signoff_table(args.values)
    worst, compared, missing = 0.0, 0, []
    print("| figure | seed | signoff | own deck | relative difference |")
    print("|---|---:|---:|---:|---:|")
    for bench, names in FIGURES.items():
        for name in names:
            figure = f"{bench}.{name}"
            for seed, theirs in sorted(samples.get(figure, {}).items()):
                try:
                    ours = outcome(folder(args.out, "mismatch", bench, seed), names)[name]
                except RunFailure as failure:
                    missing.append(f"{figure} seed {seed}: {failure}")
                    continue
                difference = (ours - theirs) / abs(theirs) if theirs else ours - theirs
                worst = max(worst, abs(difference))
                compared += 1
                print(f"| {figure} | {seed} | {theirs:.8g} | {ours:.8g} | {difference:.1e} |")
    for line in missing:
        print(f"compare: error: not compared, {line}", file=sys.stderr)
    print(f"{compared} compared, greatest relative difference {worst:.1e}")
    if not compared or missing or worst > args.tolerance:
        return 1
    return 0


def command_table(args) -> int:
    band = limits(args.config)
    chosen = chosen_seeds(args.set, args.seeds)
    corners = signoff_table(args.corners, args.config)[0]
    found, failed = gather(args.out, args.set, chosen)
    typical_found, typical_failed = gather(args.out, "typical", [1])
    typical = {}
    for figure, by_seed in typical_failed.items():
        typical[figure] = f"failed ({by_seed[1]})"
    for figure, by_seed in typical_found.items():
        typical[figure] = by_seed[1]

    with open(args.out / f"{args.set}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["figure", "seed", "value", "failure"])
        for figure in sorted(set(found) | set(failed)):
            for seed in chosen:
                writer.writerow([figure, seed, found.get(figure, {}).get(seed, ""),
                                 failed.get(figure, {}).get(seed, "")])

    lines, problems, runs = table_lines(args.set, chosen, found, failed, band, corners,
                                        typical, args.corners)
    (args.out / f"{args.set}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for problem in problems:
        print(f"stat: error: {problem}", file=sys.stderr)
    return 1 if problems or runs else 0


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.stat")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="the four benches at each seed, one set")
    run.add_argument("out", type=Path)
    run.add_argument("--set", choices=SETS, required=True)
    run.add_argument("--seeds", default="1-100")
    run.add_argument("--benches", type=Path, default=BENCHES)
    run.add_argument("--netlist", type=Path, default=NETLIST)
    run.add_argument("-j", dest="jobs", type=int, default=JOBS)

    draws = commands.add_parser("draws", help="the combined draws against the kit's _stat")
    draws.add_argument("out", type=Path)
    draws.add_argument("--seeds", default="1-20")
    draws.add_argument("-j", dest="jobs", type=int, default=JOBS)

    compare = commands.add_parser("compare", help="signoff's samples against mismatch alone")
    compare.add_argument("out", type=Path)
    compare.add_argument("values", type=Path, help="signoff's spec/values.csv")
    compare.add_argument("--tolerance", type=float, default=TOLERANCE)

    table = commands.add_parser("table", help="mean, sigma and range of each figure")
    table.add_argument("out", type=Path)
    table.add_argument("--corners", type=Path, required=True,
                       help="signoff's spec/values.csv of the five corners")
    table.add_argument("--set", choices=SETS[1:], default="both")
    table.add_argument("--seeds", default="1-100")
    table.add_argument("--config", type=Path, default=CONFIG)

    args = parser.parse_args(argv)
    handler = {"run": command_run, "draws": command_draws, "compare": command_compare,
               "table": command_table}[args.command]
    try:
        return handler(args)
    except StatError as error:
        print(f"stat: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
