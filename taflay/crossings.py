# ==========================================================================================
# taflay/crossings.py: each judged row at each range crossing
# ==========================================================================================
"""The crossings are the corners that a configuration adds itself, not those of the files it
includes. A missed row is printed, not an error; a value that is missing, unparsed or not
asked for is."""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from taflay.margins import Limits, MarginError, tables, values, worst

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    limits:  Limits
    unit:    str
    stretch: bool
    samples: int


@dataclass(frozen=True)
class Line:
    row:      Row
    crossing: str
    value:    float
    room:     float
    share:    float

    @property
    def holds(self) -> bool:
        return self.room >= 0


# ------------------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------------------

def load(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"cannot read {path}: {error}") from None


def crossings(config: Path) -> list[str]:
    """The corners of the configuration itself, in its order."""
    names = [corner.get("name") for corner in load(config).get("corner", [])]
    if not names:
        raise MarginError(f"{config} adds no corner of its own")
    if None in names or len(set(names)) < len(names):
        raise MarginError(f"{config} has a corner without a name, or two of one name")
    return names


def rows(config: Path, root: Path = ROOT) -> list[Row]:
    """Every row of the configuration and the files it includes, included rows first."""
    out: list[Row] = []
    for path, spec in tables(config, "spec", root):
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise MarginError(f"row {spec.get('name')} in {path} has no limit")
        out.append(Row(spec["name"], spec["figure"], Limits(low, high), spec.get("unit", ""),
                       bool(spec.get("stretch")), int(spec.get("samples", 0))))
    return out


def judged(config: Path, benches: list[str], root: Path = ROOT) -> list[Row]:
    """The rows that signoff sim judges for these benches with --samples 0."""
    chosen = [r for r in rows(config, root)
              if r.figure.split(".")[0] in benches and r.samples == 0]
    idle = [b for b in benches if not any(r.figure.split(".")[0] == b for r in chosen)]
    if idle:
        raise MarginError(f"bench(es) {', '.join(idle)} judge no row of {config}")
    return chosen


# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------

def report(config: Path, table: Path, benches: list[str], root: Path = ROOT) -> list[Line]:
    """A line a judged row and crossing, rows in the configuration's order."""
    places, chosen = crossings(config), judged(config, benches, root)
    seen = values(table)

    unknown = sorted(set(seen) - {r.name for r in chosen})
    if unknown:
        raise MarginError(f"{table} holds row(s) {', '.join(unknown)} that were not asked for")

    lines = []
    for row in chosen:
        found = seen.get(row.name, [])
        if not found:
            raise MarginError(f"{table}: row {row.name} has no value; signoff gives a row none "
                              "when any of its runs fails")
        strange = sorted({where for where, _ in found} - set(places))
        if strange:
            raise MarginError(f"{table}: row {row.name} at {', '.join(strange)}, "
                              "which is not a crossing")
        for place in places:
            at = [(where, value) for where, value in found if where == place]
            if len(at) != 1:
                raise MarginError(f"{table}: row {row.name} has {len(at)} values at {place}")
            margin = worst(row.name, row.limits, at)
            lines.append(Line(row, place, margin.value, margin.room, margin.share))
    return lines


def worsts(lines: list[Line]) -> list[Line]:
    """The line of least room of each row, rows in order; the first of equals."""
    rows = list(dict.fromkeys(line.row for line in lines))
    return [min((line for line in lines if line.row == row), key=lambda line: line.room)
            for row in rows]


# ------------------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------------------

def bounds(limits: Limits) -> str:
    if limits.low is not None and limits.high is not None:
        return f"{limits.low:g}..{limits.high:g}"
    return f">= {limits.low:g}" if limits.low is not None else f"<= {limits.high:g}"


def verdict(line: Line) -> str:
    word = "holds" if line.holds else "MISSES"
    return f"{word} (stretch)" if line.row.stretch else word


HEADER = (f"{'figure':<16} {'row':<15} {'crossing':<14} {'value':>11} {'unit':<4} "
          f"{'limits':<16} {'room':>10} {'share':>7}  verdict")


def formatted(line: Line) -> str:
    return (f"{line.row.figure:<16} {line.row.name:<15} {line.crossing:<14} "
            f"{line.value:>11.5g} {line.row.unit:<4} {bounds(line.row.limits):<16} "
            f"{line.room:>10.4g} {100 * line.share:>6.1f}%  {verdict(line)}")


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.crossings")
    steps = parser.add_subparsers(dest="step", required=True)
    names = steps.add_parser("corners", help="the crossings, with commas between them")
    names.add_argument("config", type=Path)
    judge = steps.add_parser("report", help="a line a row and crossing")
    judge.add_argument("config", type=Path)
    judge.add_argument("values", type=Path, help="signoff's spec/values.csv")
    judge.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.step == "corners":
            print(",".join(crossings(args.config)))
            return 0
        lines = report(args.config, args.values, args.benches)
    except MarginError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1

    print(HEADER)
    for line in lines:
        print(formatted(line))

    print("\nWorst crossing of each row")
    print(HEADER)
    for line in worsts(lines):
        print(formatted(line))

    misses = [line for line in lines if not line.holds]
    print(f"crossings: {len(lines)} lines, {len(misses)} missed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
