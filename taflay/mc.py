# ==========================================================================================
# taflay/mc.py: each sampled row's spread at every corner
# ==========================================================================================
"""signoff sim leaves no value of a row in values.csv once any of its samples fails, so every
sample's value or failure is read from its own run.log and values.csv only has to agree."""
from __future__ import annotations

import argparse
import math
import re
import statistics
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from taflay import margins

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "signoff" / "biquad.toml"
SPREAD  = 3         # sigmas each side of the mean

# values.csv keeps eleven digits of what run.log prints
AGREE   = 1e-9      # relative

SAMPLE  = re.compile(r"(?P<corner>.+)_sample_(?P<number>[0-9]+)")
WHERE   = re.compile(r"(?P<corner>\S+) sample (?P<number>[1-9][0-9]*)")
NUMBER  = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
ENDLESS = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)
FAULT   = re.compile(r"^[ \t]*error\b.*"
                     r"|^.*(simulation\(s\) aborted|interrupted due to error).*",
                     re.IGNORECASE | re.MULTILINE)


class McError(margins.MarginError):
    """A folder, file or line that cannot be read, a folder without samples, or a run.log
    that values.csv contradicts."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    limit: margins.Limits
    unit: str


@dataclass(frozen=True)
class Line:
    row: str
    corner: str
    unit: str
    limit: margins.Limits
    folder: Path
    values: tuple[tuple[int, float], ...]     # sample, value, of the samples that ran
    failed: tuple[tuple[int, str], ...]       # sample, why its run gave no value
    mean: float | None
    sigma: float | None
    least: tuple[int, float] | None
    greatest: tuple[int, float] | None
    outside: tuple[int, ...]                  # samples past a limit
    low: float | None                         # mean - 3 sigma over min, share of the band
    high: float | None                        # max over mean + 3 sigma, share of the band

    @property
    def samples(self) -> int:
        return len(self.values) + len(self.failed)

    @property
    def holds(self) -> bool | None:
        """Whether mean +- 3 sigma lies within the limits; None without a sigma."""
        if self.sigma is None:
            return None
        return all(side >= 0 for side in (self.low, self.high) if side is not None)

    @property
    def ends(self) -> tuple[float | None, float | None]:
        """mean - 3 sigma and mean + 3 sigma."""
        if self.sigma is None:
            return None, None
        return self.mean - SPREAD * self.sigma, self.mean + SPREAD * self.sigma

    @property
    def verdict(self) -> str:
        """A line with a failed sample never holds, whatever its spread."""
        if self.holds is None:
            return "undecided"
        if not self.holds:
            return "misses"
        return "failed" if self.failed else "holds"


# ------------------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------------------

def sampled(config: Path, root: Path = ROOT) -> tuple[list[Row], list[str]]:
    """The rows with samples, in the configuration's order, and its corners in order."""
    bounds = margins.limits(config, root)
    rows = []
    for path, spec in margins.tables(config, "spec", root):
        if not spec.get("samples") or spec["name"] not in bounds:
            continue
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if not bench or not figure:
            raise McError(f"row {spec['name']} in {path} has no figure BENCH.NAME")
        rows.append(Row(spec["name"], bench, figure, bounds[spec["name"]],
                        spec.get("unit", "")))
    corners = [corner["name"] for _, corner in margins.tables(config, "corner", root)]
    return rows, corners


# ------------------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------------------

def run_folders(folder: Path) -> list[Path]:
    """The signoff sim folders in folder: itself, or its subfolders."""
    folder = Path(folder)
    if not folder.is_dir():
        raise McError(f"no folder {folder}")
    if (folder / "spec").is_dir():
        return [folder]
    inner = sorted(p for p in folder.iterdir() if p.is_dir())
    if not inner:
        raise McError(f"{folder} holds neither spec/ nor run folders")
    for path in inner:
        if not (path / "spec").is_dir():
            raise McError(f"{path} has no spec/ folder of signoff sim")
    return inner


def samples(bench: Path) -> dict[str, list[Path]]:
    """Corner -> its sample folders in the order of their numbers, each numbered 1 to n."""
    found: dict[str, dict[int, Path]] = defaultdict(dict)
    for path in bench.iterdir():
        match = SAMPLE.fullmatch(path.name)
        if not (path.is_dir() and match):
            continue
        if match["number"] != str(int(match["number"])) or int(match["number"]) == 0:
            raise McError(f"{path} is not a sample folder of signoff sim, numbered from 1")
        found[match["corner"]][int(match["number"])] = path
    out = {}
    for corner, numbered in found.items():
        gaps = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
        if gaps:
            raise McError(f"{bench} lacks the folder of {corner} sample "
                          f"{', '.join(map(str, gaps))}")
        out[corner] = [numbered[n] for n in sorted(numbered)]
    return out


def figure(log: Path, name: str) -> float | str:
    """The figure's value in one run.log, or why the run gave none."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise McError(f"cannot read {log}: {error.strerror}") from None
    printed = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text, re.MULTILINE)
    if len(printed) > 1:
        raise McError(f"{log} prints {name} {len(printed)} times")
    if printed and not (NUMBER.fullmatch(printed[0]) or ENDLESS.fullmatch(printed[0])):
        raise McError(f"{log}: {name} = {printed[0]!r} is not a number")

    fault = FAULT.search(text)
    if fault:
        return f"ngspice: {fault[0].strip()}"
    if not printed:
        return f"no {name} in run.log"
    if ENDLESS.fullmatch(printed[0]):
        return f"{name} = {printed[0]}"
    return float(printed[0])


# ------------------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------------------

def line(row: Row, corner: str, folder: Path, runs: list[tuple[int, float | str]]) -> Line:
    values = tuple((n, v) for n, v in runs if isinstance(v, float))
    failed = tuple((n, v) for n, v in runs if isinstance(v, str))
    numbers = [v for _, v in values]
    mean = statistics.fmean(numbers) if numbers else None
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else None

    # least and greatest, the first of equals
    least = min(values, key=lambda s: s[1]) if values else None
    greatest = max(values, key=lambda s: s[1]) if values else None
    outside = tuple(n for n, v in values if margins.room(row.limit, v) < 0)

    # each end of mean +- 3 sigma against the limit on its side
    low = high = None
    if sigma is not None:
        size = margins.scale(row.name, row.limit)
        if row.limit.low is not None:
            low = (mean - SPREAD * sigma - row.limit.low) / size
        if row.limit.high is not None:
            high = (row.limit.high - mean - SPREAD * sigma) / size
    return Line(row.name, corner, row.unit, row.limit, folder, values, failed, mean, sigma,
                least, greatest, outside, low, high)


# ------------------------------------------------------------------------------------------
# Agreement with values.csv
# ------------------------------------------------------------------------------------------

def agree(folder: Path, lines: list[Line], sampled_rows: list[Row]) -> None:
    """values.csv holds a row's samples at a corner exactly when every one of them ran."""
    table = folder / "spec" / "values.csv"
    written: dict[tuple[str, str], dict[int, float]] = defaultdict(dict)
    names = {r.name for r in sampled_rows}
    held = margins.values(table)
    for row, places in held.items():
        if row not in names:
            continue
        for where, value in places:
            match = WHERE.fullmatch(where)
            if not match:
                raise McError(f"{table}: row {row} at {where!r}, not a sample")
            written[row, match["corner"]][int(match["number"])] = value

    judged = {(l.row, l.corner): l for l in lines}
    for key in written:
        if key not in judged:
            raise McError(f"{table} holds {key[0]} at {key[1]}, whose samples are not in "
                          f"{folder}")
    for (row, corner), l in judged.items():
        given = written.get((row, corner), {})
        failing_here = bool(l.failed)
        failing_row = any(o.failed for o in lines if o.row == row)
        if not given:
            if failing_here or (row not in held and failing_row):
                continue
            raise McError(f"{table} has no value of {row} at {corner}, though every "
                          f"sample's run.log gives one")
        if failing_here:
            n, why = l.failed[0]
            raise McError(f"{table} holds {row} at {corner}, though sample {n} failed "
                          f"({why})")
        ran = dict(l.values)
        if set(given) != set(ran):
            odd = sorted(set(given) ^ set(ran))
            raise McError(f"{table} and the run folders differ on {row} at {corner} sample "
                          f"{', '.join(map(str, odd))}")
        for n, value in sorted(ran.items()):
            if not math.isclose(value, given[n], rel_tol=AGREE):
                raise McError(f"{table} gives {row} at {corner} sample {n} as {given[n]:.10g}, "
                              f"its run.log {value:.10g}")


# ------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------

def folder_lines(folder: Path, rows: list[Row]) -> list[Line]:
    spec = folder / "spec"
    if not (spec / "values.csv").is_file():
        raise McError(f"no values.csv in {spec}")
    lines = []
    for bench in sorted({r.bench for r in rows}):
        if not (spec / bench).is_dir():
            continue
        for corner, paths in samples(spec / bench).items():
            logs = [(n, path / "run.log") for n, path in enumerate(paths, 1)]
            for row in (r for r in rows if r.bench == bench):
                runs = [(n, figure(log, row.figure)) for n, log in logs]
                lines.append(line(row, corner, folder, runs))
    if not lines:
        raise McError(f"{folder} holds no samples of a row with samples")
    agree(folder, lines, rows)
    return lines


def table(folders: list[Path], config: Path = CONFIG, root: Path = ROOT) -> list[Line]:
    """A line a row with samples and a corner, in the configuration's order of rows and
    corners."""
    rows, corners = sampled(config, root)
    lines = []
    for folder in folders:
        for run in run_folders(folder):
            lines += folder_lines(run, rows)

    seen = [(l.row, l.corner) for l in lines]
    twice = sorted({key for key in seen if seen.count(key) > 1})
    if twice:
        raise McError(f"{twice[0][0]} at {twice[0][1]} comes from more than one folder")
    order = {r.name: i for i, r in enumerate(rows)}
    place = {c: i for i, c in enumerate(corners)}
    return sorted(lines, key=lambda l: (order[l.row], place.get(l.corner, len(place)),
                                        l.corner))


# ------------------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------------------

# heading, plain width and side, markdown heading
COLUMNS = (
    ("row",      18, "<", "Row"),
    ("corner",   10, "<", "Corner"),
    ("limits",   16, "<", "Limits"),
    ("unit",      4, "<", "Unit"),
    ("n",         4, ">", "Samples"),
    ("fail",      4, ">", "Failed"),
    ("mean",     11, ">", "Mean"),
    ("sigma",     9, ">", "σ"),
    ("least",    11, ">", "Least"),
    ("at",        4, ">", "Sample"),
    ("greatest", 11, ">", "Greatest"),
    ("at",        4, ">", "Sample"),
    ("out",       4, ">", "Outside"),
    ("mean-3σ",  11, ">", "Mean − 3σ"),
    ("mean+3σ",  11, ">", "Mean + 3σ"),
    ("to min",    7, ">", "Room to min"),
    ("to max",    7, ">", "Room to max"),
    ("verdict",   9, "<", "Verdict"),
)


def number(value: float | None, digits: int = 5) -> str:
    return "-" if value is None else f"{value:.{digits}g}"


def share(value: float | None) -> str:
    return "-" if value is None else f"{100 * value:+.1f}%"


def limit_text(limit: margins.Limits, markdown: bool = False) -> str:
    if limit.low is None:
        return f"{'at most' if markdown else 'max'} {number(limit.high)}"
    if limit.high is None:
        return f"{'at least' if markdown else 'min'} {number(limit.low)}"
    return f"{number(limit.low)}{' to ' if markdown else '..'}{number(limit.high)}"


def cells(l: Line, markdown: bool = False) -> list[str]:
    least, greatest = l.least or (None, None), l.greatest or (None, None)
    low, high = l.ends
    return [l.row, l.corner, limit_text(l.limit, markdown), l.unit, str(l.samples),
            str(len(l.failed)), number(l.mean), number(l.sigma, 3), number(least[1]),
            str(least[0] or "-"), number(greatest[1]), str(greatest[0] or "-"),
            str(len(l.outside)), number(low), number(high), share(l.low), share(l.high),
            l.verdict]


def notes(l: Line) -> str:
    out = []
    if l.failed:
        out.append("failed " + " ".join(str(n) for n, _ in l.failed))
    if l.outside:
        out.append("out " + " ".join(map(str, l.outside)))
    return "; ".join(out)


def failures(lines: list[Line]) -> list[tuple[str, str, int, str]]:
    """Folder, corner, sample and reason of every failed run, once each."""
    return sorted({(l.folder.name, l.corner, n, why) for l in lines for n, why in l.failed})


def printout(lines: list[Line]) -> list[str]:
    def aligned(texts: list[str]) -> str:
        return " ".join(f"{t:{side}{width}}" for t, (_, width, side, _) in zip(texts, COLUMNS))

    out = [aligned([c[0] for c in COLUMNS]) + " notes"]
    out += [f"{aligned(cells(l))} {notes(l)}".rstrip() for l in lines]
    out += [f"failed: {folder} {corner} sample {n}: {why}"
            for folder, corner, n, why in failures(lines)]
    return out


def markdown(lines: list[Line]) -> list[str]:
    def row(texts: list[str]) -> str:
        return "| " + " | ".join(t.replace("|", "\\|") for t in texts) + " |"

    out = [row([c[3] for c in COLUMNS]), row(["---"] * len(COLUMNS))]
    out += [row(cells(l, markdown=True)) for l in lines]
    failed = failures(lines)
    if failed:
        out += ["", row(["Folder", "Corner", "Sample", "Why no value"]), row(["---"] * 4)]
        out += [row([folder, corner, str(n), why]) for folder, corner, n, why in failed]
    return out


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.mc")
    parser.add_argument("folders", type=Path, nargs="+",
                        help="signoff sim --out folders, or folders holding them")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--markdown", action="store_true", help="a Markdown table")
    args = parser.parse_args(argv)
    try:
        lines = table(args.folders, args.config)
    except margins.MarginError as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(markdown(lines) if args.markdown else printout(lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
