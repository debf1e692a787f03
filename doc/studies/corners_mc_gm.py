# ==========================================================================================
# doc/studies/corners_mc_gm.py: each section's gm spread over mismatch samples
# ==========================================================================================
"""The header repeats signoff sim's for sample N at tt, so seed N here draws the same
mismatch as signoff's sample N."""
from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
MODELS  = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FIGURES = ("gm1_us", "gm2_us", "gm3a_us", "gm3b_us", "gm4_us", "g1_us", "g2_us")
LINE    = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
TIMEOUT = 900       # s, a sample

# The sections signoff sim loads for a sample at tt, in its order
SECTIONS = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
            ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
            ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]


# ------------------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------------------
def header(seed: int) -> str:
    lines = [f"* tt, mismatch, seed {seed}"]
    lines += [f".lib {MODELS / name} {section}" for name, section in SECTIONS]
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", f".option seed={seed}",
              ".temp 27", ".param vdd=3.3", ""]
    return "\n".join(lines)


def sample(out: Path, netlist: Path, seed: int) -> tuple[int, dict[str, float] | str]:
    folder = out / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed))
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD="3.3")
    try:
        run = subprocess.run([sys.executable, "-m", "taflay.checks.fit", "biquad"], cwd=ROOT,
                             env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return seed, f"ran past {TIMEOUT} s"
    (folder / "fit.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return seed, (run.stderr.strip().splitlines() or ["no message"])[-1]
    return seed, figures(run.stdout)


def figures(output: str) -> dict[str, float] | str:
    """The fit bench's gm and G figures, or why they can't be read."""
    found: dict[str, float] = {}
    for name, value in LINE.findall(output):
        if name not in FIGURES:
            continue
        try:
            number = float(value)
        except ValueError:
            return f"{name} = {value!r} is not a number"
        if not (math.isfinite(number) and number > 0):
            return f"{name} = {value} is not a positive value"
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return f"no {missing[0]} in the output"
    return found


# ------------------------------------------------------------------------------------------
# Spreads
# ------------------------------------------------------------------------------------------
def spread(values: list[float]) -> tuple[float, float]:
    mean = statistics.fmean(values)
    return mean, statistics.stdev(values) / mean * 100


def table(results: dict[int, dict[str, float]]) -> list[str]:
    rows = {name: [r[name] for r in results.values()] for name in FIGURES}

    # Q goes as G2 sqrt(G1 gm1) / (sqrt(gm2 gm3) gm4) at fixed C, LP as gm3b / gm3a
    rows["q_gm"] = [r["g2_us"] * math.sqrt(r["g1_us"] * r["gm1_us"])
                    / (math.sqrt(r["gm2_us"] * r["gm3a_us"]) * r["gm4_us"])
                    for r in results.values()]
    rows["lp_ratio"] = [r["gm3b_us"] / r["gm3a_us"] for r in results.values()]
    lines = [f"{'figure':10s} {'mean':>10s} {'sigma %':>8s}"]
    for name, values in rows.items():
        mean, sigma = spread(values)
        lines.append(f"{name:10s} {mean:10.4f} {sigma:8.3f}")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="corners_mc_gm")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/extracted/biquad.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/studies/corners_mc_gm")
    parser.add_argument("--samples", type=int, default=60)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"corners_mc_gm: no netlist {args.netlist}", file=sys.stderr)
        return 1
    if not MODELS.is_dir():
        print(f"corners_mc_gm: no kit models under {MODELS}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(lambda seed: sample(args.out, args.netlist.resolve(), seed),
                             range(1, args.samples + 1)))
    results = {seed: r for seed, r in done if isinstance(r, dict)}
    failed = {seed: r for seed, r in done if isinstance(r, str)}
    if len(results) < 2:
        print(f"corners_mc_gm: {len(results)} samples ran, too few", file=sys.stderr)
        return 1
    print(f"corners_mc_gm: {len(results)} samples at tt, {len(failed)} failed")
    for seed, reason in failed.items():
        print(f"  seed {seed} failed: {reason}")
    print("\n".join(table(results)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
