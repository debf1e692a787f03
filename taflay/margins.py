# ==========================================================================================
# taflay/margins.py: each row's room at its worst place, from signoff's table
# ==========================================================================================
"""The room of a value is its distance to the nearer limit, negative past it. A row with two
limits states it as a share of its band, a row with one as a share of that limit."""
from __future__ import annotations

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class MarginError(ValueError):
    """A table or configuration that cannot be read, or a row with nothing to judge."""


@dataclass(frozen=True)
class Limits:
    low: float | None
    high: float | None


@dataclass(frozen=True)
class Margin:
    row: str
    where: str
    value: float
    room: float
    share: float


# ------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------

def tables(config: Path, key: str, root: Path = ROOT) -> list[tuple[Path, dict]]:
    """Every [[key]] table of a configuration and the files it includes, with the file that
    holds it; an include's tables before the including file's."""
    out: list[tuple[Path, dict]] = []

    def read(path: Path):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"cannot read {path}: {error}") from None
        if "include" in data:
            for name in ([data["include"]] if isinstance(data["include"], str)
                         else data["include"]):
                read(root / name)
        out.extend((path, table) for table in data.get(key, []))

    read(Path(config))
    return out


def limits(config: Path, root: Path = ROOT) -> dict[str, Limits]:
    """Row -> its limits, from a configuration and the files it includes; stretch rows left
    out."""
    out: dict[str, Limits] = {}
    for path, spec in tables(config, "spec", root):
        if spec.get("stretch"):
            continue
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise MarginError(f"row {spec.get('name')} in {path} has no limit")
        out[spec["name"]] = Limits(low, high)
    return out


def values(table: Path) -> dict[str, list[tuple[str, float]]]:
    """Row -> (place, value) of every line of signoff's values.csv."""
    try:
        text = Path(table).read_text()
    except OSError as error:
        raise MarginError(f"cannot read {table}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise MarginError(f"{table} does not open with signoff's header row,where,value")
    out: dict[str, list[tuple[str, float]]] = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) < 3:
            raise MarginError(f"{table} line {number}: {','.join(fields)!r} is not a value")
        try:
            value = float(fields[2])
        except ValueError:
            raise MarginError(f"{table} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{table} line {number}: {fields[2]} is not a finite value")
        out.setdefault(fields[0], []).append((fields[1], value))
    return out


# ------------------------------------------------------------------------------------------
# Room
# ------------------------------------------------------------------------------------------

def room(limit: Limits, value: float) -> float:
    sides = [value - limit.low] if limit.low is not None else []
    sides += [limit.high - value] if limit.high is not None else []
    return min(sides)


def scale(row: str, limit: Limits) -> float:
    """The band of a row with two limits, the size of the limit of a row with one."""
    if limit.low is not None and limit.high is not None:
        size = limit.high - limit.low
    else:
        size = abs(limit.low if limit.low is not None else limit.high)
    if size == 0:
        raise MarginError(f"row {row} has a band or limit of zero")
    return size


def worst(row: str, limit: Limits, places: list[tuple[str, float]]) -> Margin:
    """The place with the least room; the first of equals."""
    if not places:
        raise MarginError(f"row {row} has no value")
    where, value = min(places, key=lambda p: room(limit, p[1]))
    r = room(limit, value)
    return Margin(row, where, value, r, r / scale(row, limit))


def table(config: Path, csv_path: Path, root: Path = ROOT) -> list[Margin]:
    bounds, seen = limits(config, root), values(csv_path)
    missing = [r for r in bounds if r not in seen]
    if missing:
        raise MarginError(f"no value of row(s) {', '.join(missing)} in {csv_path}")
    return [worst(r, bounds[r], seen[r]) for r in bounds]


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.margins")
    parser.add_argument("config", type=Path)
    parser.add_argument("values", type=Path, help="signoff's spec/values.csv")
    args = parser.parse_args(argv)
    try:
        rows = table(args.config, args.values)
    except MarginError as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1
    print(f"{'row':<18} {'worst place':<16} {'value':>12} {'room':>12} {'share':>7}")
    for m in rows:
        print(f"{m.row:<18} {m.where:<16} {m.value:>12.5g} {m.room:>12.4g} "
              f"{100 * m.share:>6.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
