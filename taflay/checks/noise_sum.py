# ==========================================================================================
# taflay/checks/noise_sum.py: the noise bench's sources against the hand sum
# ==========================================================================================
"""A noise run folder holds run.sp, cells.spice and sources.txt, ngspice's rms output noise
of every source over the band. The kit's compiled models print wrong device totals, so only
the per-source entries are summed, by kind of device."""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from taflay import noise
from taflay.netlist import spice

TOP       = "biquad"
TOLERANCE = 0.25    # |hand - bench| over bench, HBT with R1 and R2
ADDS_UP   = 0.01    # the sources' rss against onoise_total
ENTRY     = re.compile(r"^(\S.*?)\s*=\s*(\S+)$")
TEMP      = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
TOTAL     = "onoise_total"

HBT       = "HBT"
RESISTORS = "R1 and R2"
KINDS     = (HBT, RESISTORS, "PMOS loads and references", "NMOS tails", "NMOS cascodes",
             "NMOS bias mirrors", "VCAS replicas", "capacitors", "bench", "others")
COLLECTOR = re.compile(r"_x\d+_c\d+$")
EMITTER   = re.compile(r"_x\d+_e\d+$")
REPLICA   = re.compile(r"_(er|cr|pr)$")
VCAS      = re.compile(r"(^|_)vcas$")
BIAS      = re.compile(r"^ib\d$|_vbpc$")


class NoiseSumError(Exception):
    """A run folder that gives no verdict."""


# ------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------
def entries(text: str) -> tuple[float, dict[str, list[float]]]:
    """onoise_total and every per-source output entry; a device's own total, whose name
    another entry extends, is left out."""
    total, found = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ENTRY.match(line.strip())
        if not match:
            raise NoiseSumError(f"line {number}: not 'name = value': {line.strip()!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise NoiseSumError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseSumError(f"line {number}: {name} is {value}")
        if name == TOTAL:
            total = value
        elif name.startswith(TOTAL + "_"):
            found.setdefault(name[len(TOTAL) + 1:], []).append(value)
    if total is None:
        raise NoiseSumError(f"no {TOTAL} line")
    if not found:
        raise NoiseSumError("no per-source entry")
    extended = {name[:i] for name in found for i, c in enumerate(name) if c == "_"}
    return total, {name: values for name, values in found.items() if name not in extended}


def mos_role(model: str, nodes: list[str]) -> str:
    if model.startswith("sg13_hv_pmos"):
        return "PMOS loads and references"
    if len(nodes) < 3:
        raise NoiseSumError(f"a {model} with {len(nodes)} terminals")
    drain, gate, source = (n.lower() for n in nodes[:3])
    ends = (drain, source)
    if VCAS.search(gate):
        if any(COLLECTOR.search(n) for n in ends):
            return "NMOS cascodes"
        return "VCAS replicas"
    if any(EMITTER.search(n) for n in ends):
        return "NMOS tails"
    if any(REPLICA.search(n) for n in ends):
        return "VCAS replicas"
    if BIAS.search(gate) and any(BIAS.search(n) for n in ends):
        return "NMOS bias mirrors"
    return "others"


def kinds_of(cells_text: str) -> dict[str, str]:
    """The kind of every instance of the top cell, by its lower-case name."""
    try:
        cells = spice.parse(cells_text)
    except spice.NetlistError as error:
        raise NoiseSumError(f"cells.spice: {error}") from None
    if TOP not in cells:
        raise NoiseSumError(f"cells.spice has no .subckt {TOP}")
    out = {}
    for number, tokens in cells[TOP].instances:
        nodes, model = spice.instance(number, tokens)
        model = model.lower()
        if model == "npn13g2":
            kind = HBT
        elif model == "rppd":
            kind = RESISTORS
        elif model.startswith("sg13_hv_"):
            kind = mos_role(model, nodes)
        elif model.startswith("cap_"):
            kind = "capacitors"
        else:
            kind = "others"
        out[tokens[0].lower()] = kind
    return out


def kind(entry: str, instances: dict[str, str]) -> str:
    """The kind of one entry, named as ngspice names it: q.xdut.x373.qnpn13g2_ic."""
    path = entry.split(".")
    if len(path) < 3:
        raise NoiseSumError(f"entry {entry!r} names no device")
    if path[1] == "xb":
        return "bench"
    if path[1] != "xdut":
        raise NoiseSumError(f"entry {entry!r} is neither the block's nor the bench's")
    if len(path) == 3:
        return "others"
    if path[2] not in instances:
        raise NoiseSumError(f"entry {entry!r}: {TOP} has no instance {path[2]}")
    return instances[path[2]]


# ------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------
def shares(folder: Path) -> tuple[float, dict[str, float], float]:
    """onoise_total, the rms of each kind in A, and the run's temperature in C."""
    try:
        sources = (folder / "sources.txt").read_text()
        cells = (folder / "cells.spice").read_text()
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise NoiseSumError(f"{folder}: {error.strerror}: {error.filename}") from None
    temp = TEMP.search(deck)
    if not temp:
        raise NoiseSumError(f"{folder / 'run.sp'}: no .temp line")
    total, found = entries(sources)
    instances = kinds_of(cells)

    power = dict.fromkeys(KINDS, 0.0)
    for name, values in found.items():
        power[kind(name, instances)] += sum(v * v for v in values)
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > ADDS_UP * total:
        raise NoiseSumError(f"the sources add up to {summed:.4g} A, not {TOTAL} {total:.4g} A")
    return total, {k: math.sqrt(p) for k, p in power.items()}, float(temp.group(1))


def agrees(hand: float, bench: float, tolerance: float = TOLERANCE) -> bool:
    if bench <= 0:
        raise NoiseSumError("the bench gives no HBT or resistor noise")
    return abs(hand - bench) <= tolerance * bench


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.checks.noise_sum")
    parser.add_argument("folder", type=Path, help="a noise run folder of signoff")
    args = parser.parse_args(argv)
    try:
        total, rms, temp = shares(args.folder)
        hand = noise.hand_sum(temp)
        bench = math.hypot(rms[HBT], rms[RESISTORS])
        verdict = agrees(hand.total, bench)
    except (NoiseSumError, noise.NoiseError) as error:
        print(f"noise_sum: error: {error}")
        print("noise_sum: FAIL, no verdict")
        return 1

    print(f"noise_sum {args.folder} at {temp:g} C, rms output noise over the band")
    for name in KINDS:
        print(f"  {name:28s} {rms[name] * 1e9:8.3f} nA {100 * (rms[name] / total) ** 2:6.1f} %")
    print(f"  {'all':28s} {total * 1e9:8.3f} nA")
    print(f"  hand    HBT {hand.hbt * 1e9:.3f} nA, R1 and R2 {hand.resistors * 1e9:.3f} nA, "
          f"both {hand.total * 1e9:.3f} nA")
    print(f"  bench   HBT {rms[HBT] * 1e9:.3f} nA, R1 and R2 {rms[RESISTORS] * 1e9:.3f} nA, "
          f"both {bench * 1e9:.3f} nA")
    print(f"noise_sum: hand over bench {hand.total / bench:.3f}, within "
          f"{TOLERANCE * 100:.0f} %: {'pass' if verdict else 'FAIL'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
