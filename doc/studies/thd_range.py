# ==========================================================================================
# doc/studies/thd_range.py: input range at the THD limit, five corners
# ==========================================================================================
"""Run from the project's root after `make benches`."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from taflay import benches

ROOT      = Path(__file__).resolve().parents[2]
OUT       = ROOT / "build" / "studies" / "noise_thd"
DECKS     = OUT / "thd_decks"
SIM       = OUT / "thd"
TANH_RUNS = OUT / "thd_tanh"
EXTRACTED = ROOT / "build" / "extracted" / "biquad.spice"
LIMITS    = ROOT / "signoff" / "biquad.limits.toml"
TANH      = Path(__file__).with_name("tanh_biquad.sp")
KIT       = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
# A, 0.1 to 2 uA log-spaced, with more points where k = 0.40 and k = 1 reach the limit
PEAKS     = tuple(sorted({float(f"{0.1e-6 * 20 ** (i / 9):.3g}") for i in range(10)}
                         | {0.23e-6, 0.32e-6, 1.2e-6, 1.6e-6, 1.8e-6}))
LEVELS    = (1.0, benches.K_LOW)
FIGURES   = {1.0: "thd_pct", benches.K_LOW: "thd_k040_pct"}
TANH_AT   = (27, 0)    # C
STYLES    = ("-", "--")
VDD       = 3.3        # V, every corner's
JOBS      = 6
DPI       = 100
FIGURE    = re.compile(r"^(thd_pct|thd_k040_pct)\s*=\s*(\S+)$", re.MULTILINE)
ERROR     = re.compile(r"^\s*error\b|\bfailed!", re.IGNORECASE | re.MULTILINE)


def spec() -> tuple[list[str], float]:
    """The corners' names and the THD row's limit in %."""
    table = tomllib.loads(LIMITS.read_text())
    row = next(r for r in table["spec"] if r["name"] == "thd")
    return [c["name"] for c in table["corner"]], float(row["max"])


def label(peak: float) -> str:
    return f"{peak * 1e6:.3g}u"


def bench(index: int) -> str:
    return f"thd_{index:02d}"


# ------------------------------------------------------------------------------------------
# Decks and configuration
# ------------------------------------------------------------------------------------------
def write_decks(nodeset: str, folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for index, peak in enumerate(PEAKS):
        values = benches.decks(nodeset)["thd"] | {"thd_peak": label(peak)}
        path = folder / f"{bench(index)}.sp"
        path.write_text(benches.render("thd", values))
        paths.append(path)
    return paths


def config(paths: list[Path]) -> str:
    return benches.study_config("thd_range", {path.stem: path for path in paths},
                                "doc/studies/thd_range.py")


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------
def figures(log: str) -> dict[float, float] | None:
    """THD in % at each k, or None for a run that failed or printed no figure."""
    if ERROR.search(log):
        return None
    found = dict(FIGURE.findall(log))
    if set(found) != set(FIGURES.values()):
        return None
    return {k: float(found[name]) for k, name in FIGURES.items()}


def extracted(corners: list[str]) -> dict[str, list]:
    """Each corner's figures at each peak on the extracted biquad, through signoff sim."""
    paths = write_decks(benches.start(EXTRACTED.read_text(), inner=False), DECKS)
    toml = OUT / "thd_range.toml"
    toml.write_text(config(paths))
    # exit 1 is a missed row; each run's log is read below
    run = subprocess.run(["signoff", "sim", str(toml.relative_to(ROOT))]
                         + [p.stem for p in paths]
                         + ["--corner", ",".join(corners), "--samples", "0", "-j", str(JOBS),
                            "--out", str(SIM.relative_to(ROOT))],
                         cwd=ROOT, capture_output=True, text=True)
    (OUT / "thd_sim.log").write_text(run.stdout + run.stderr)
    if run.returncode not in (0, 1):
        sys.exit(f"thd_range: signoff sim failed\n{run.stdout[-2000:]}{run.stderr}")
    results = {}
    for corner in corners:
        results[corner] = []
        for path in paths:
            log = SIM / "spec" / path.stem / corner / "run.log"
            results[corner].append(figures(log.read_text()) if log.is_file() else None)
    return results


def header(temp: float) -> str:
    models = KIT / "models"
    return "\n".join([f".lib {models}/cornerMOShv.lib mos_tt",
                      f".lib {models}/cornerHBT.lib hbt_typ",
                      f".lib {models}/cornerRES.lib res_typ",
                      f".lib {models}/cornerCAP.lib cap_typ",
                      f".temp {temp}"])


def tanh_run(folder: Path, deck: str) -> dict[float, float] | None:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(out.stdout + out.stderr)
    return figures(out.stdout + out.stderr) if out.returncode == 0 else None


def tanh() -> dict[str, list]:
    """The tanh-pair estimate's figures at each peak, at each temperature of TANH_AT."""
    if not (KIT / ".spiceinit").is_file():
        sys.exit(f"thd_range: no kit .spiceinit under {KIT}")
    paths = write_decks(benches.NODESET, TANH_RUNS / "decks")
    jobs = {}
    for temp in TANH_AT:
        for path in paths:
            deck = path.read_text().replace("{vdd}", str(VDD)).replace("$ROOT", str(ROOT))
            deck = deck.replace(".control", f"{header(temp)}\n.include {TANH}\n.control", 1)
            jobs[(temp, path.stem)] = (TANH_RUNS / f"{temp}c" / path.stem, deck)

    # one ngspice a job, each on one thread
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = dict(zip(jobs, pool.map(lambda job: tanh_run(*job), jobs.values())))
    return {f"tanh_{temp}c": [done[(temp, p.stem)] for p in paths] for temp in TANH_AT}


# ------------------------------------------------------------------------------------------
# The range at the limit
# ------------------------------------------------------------------------------------------
def crossing(thd: list[float], limit: float) -> str:
    """The input peak in uA where THD first reaches the limit, log against log between the
    grid points about it; past an end of the grid, that end with < or >."""
    if thd[0] >= limit:
        return f"<{PEAKS[0] * 1e6:.3g}"
    for n in range(1, len(PEAKS)):
        if thd[n] >= limit:
            fraction = (math.log(limit / thd[n - 1]) / math.log(thd[n] / thd[n - 1]))
            peak = PEAKS[n - 1] * (PEAKS[n] / PEAKS[n - 1]) ** fraction
            return f"{peak * 1e6:.3f}"
    return f">{PEAKS[-1] * 1e6:.3g}"


def table(results: dict[str, list], limit: float) -> tuple[list[list[str]], list[str]]:
    rows, failed = [], []
    for name, runs in results.items():
        for k in LEVELS:
            if any(r is None for r in runs):
                missing = [label(p) for p, r in zip(PEAKS, runs) if r is None]
                failed.append(f"{name} k {k:.2f}: no THD at {', '.join(missing)}")
                continue
            thd = [r[k] for r in runs]
            rows.append([name, f"{k:.2f}", crossing(thd, limit), f"{thd[-1]:.4g}"])
    return rows, failed


# ------------------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------------------
def plot(results: dict[str, list], limit: float) -> None:
    fig, axis = plt.subplots(figsize=(8, 5))
    colours = iter(plt.rcParams["axes.prop_cycle"].by_key()["color"])
    greys = iter(("0.35", "0.65"))
    peaks = np.array(PEAKS) * 1e6
    for name, runs in results.items():
        colour = next(greys) if name.startswith("tanh") else next(colours)
        for k, style in zip(LEVELS, STYLES):
            points = [(p, r[k]) for p, r in zip(peaks, runs) if r is not None]
            if points:
                x, y = zip(*points)
                axis.loglog(x, y, style, color=colour, marker=".",
                            label=name if k == LEVELS[0] else None)
    for k, style in zip(LEVELS, STYLES):
        axis.plot([], [], style, color="k", label=f"k = {k:.2f}")
    axis.axhline(limit, color="k", linewidth=0.8)
    axis.set_xlabel("input peak into IN2 (uA)")
    axis.set_ylabel("THD of I(IOUT) (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("THD at 100 kHz, extracted biquad at five corners and the tanh-pair "
                   "estimate", fontsize=10)
    fig.tight_layout()
    fig.savefig(Path(__file__).with_name("thd_range.png"), dpi=DPI)


def main() -> int:
    corners, limit = spec()
    OUT.mkdir(parents=True, exist_ok=True)
    results = extracted(corners) | tanh()

    rows, failed = table(results, limit)
    for row in rows:
        print("range " + " ".join(row))
    (OUT / "thd_range.csv").write_text(
        "corner,k,peak_ua,thd_at_2ua_pct\n" + "".join(",".join(r) + "\n" for r in rows))
    plot(results, limit)
    for line in failed:
        print(f"thd_range: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
