# ==========================================================================================
# doc/studies/responses.py: Bode plots of the extracted biquad at tt
# ==========================================================================================
"""Run from the project's root after `make benches`."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from taflay import benches

ROOT      = Path(__file__).resolve().parents[2]
OUT       = ROOT / "build" / "studies" / "responses"
EXTRACTED = ROOT / "build" / "extracted" / "biquad.spice"
POINTS    = 50
DPI       = 100

LABELS = {"lp": "LP (IN2)", "bp": "iBP (IN3)", "hp": "HP (IN1)", "bs": "BS (IN1 + IN2)",
          "ap": "AP (IN1 + IN2 + IN3)"}


# ------------------------------------------------------------------------------------------
# Deck and configuration
# ------------------------------------------------------------------------------------------
def deck(nodeset: str) -> str:
    return benches.bode(nodeset, POINTS, "doc/studies/responses.py")


def config(path: Path) -> str:
    return benches.study_config("responses", {"bode": path}, "doc/studies/responses.py")


def simulate() -> Path:
    """Run the deck at tt and return its run folder."""
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "bode.sp"
    path.write_text(deck(benches.start(EXTRACTED.read_text(), inner=False)))
    toml = OUT / "responses.toml"
    toml.write_text(config(path))
    sim = OUT / "sim"
    run = subprocess.run(["signoff", "sim", str(toml.relative_to(ROOT)), "bode", "--corner",
                          "tt", "--samples", "0", "--out", str(sim.relative_to(ROOT))],
                         cwd=ROOT, capture_output=True, text=True)
    folder = sim / "spec" / "bode" / "tt"
    if not (folder / "ap.txt").is_file():
        sys.exit(f"responses: the Bode run wrote no tables\n{run.stdout[-2000:]}{run.stderr}")
    return folder


def table(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex I(IOUT) of one sweep."""
    data = np.loadtxt(folder / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != 3:
        sys.exit(f"responses: {name}.txt is not frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ------------------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------------------
def plot_responses(folder: Path) -> None:
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True)
    for name in benches.BODE_RESPONSES:
        f, h = table(folder, name)
        mag.semilogx(f, 20 * np.log10(np.abs(h)), label=LABELS[name])
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(h))), label=LABELS[name])
    mag.set_ylim(-60, 10)
    mag.set_ylabel("|I(IOUT) / I(IN)| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (mag, phase):
        axis.grid(True, which="both", linewidth=0.3)
    mag.legend(fontsize=8, loc="lower left")
    mag.set_title("Extracted biquad at tt, 27 C, 3.3 V (run R1)", fontsize=10)
    fig.tight_layout()
    fig.savefig(Path(__file__).with_name("responses.png"), dpi=DPI)


def plot_bias(folder: Path) -> None:
    fig, axis = plt.subplots(figsize=(7, 3.6))
    for name in benches.BODE_BIAS:
        f, h = table(folder, name)
        axis.loglog(f, np.abs(h), label=name.upper())
    axis.set_xlim(1e4, 1e7)
    axis.set_ylabel("|I(IOUT) / I(IBn)|")
    axis.set_xlabel("frequency (Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Bias inputs to IOUT, extracted biquad at tt (run R1)", fontsize=10)
    fig.tight_layout()
    fig.savefig(Path(__file__).with_name("bias_gain.png"), dpi=DPI)


def summary(folder: Path) -> None:
    """Each sweep's figures at the points the benches read."""
    for name in list(benches.BODE_RESPONSES) + list(benches.BODE_BIAS):
        f, h = table(folder, name)
        m = np.abs(h)
        top = int(np.argmax(m))
        low = int(np.argmin(m))
        print(f"bode {name} 10k {20 * np.log10(m[0]):.3f} dB, 20meg "
              f"{20 * np.log10(np.interp(20e6, f, m)):.3f} dB, peak {m[top]:.4g} at "
              f"{f[top] / 1e6:.4g} MHz, least {20 * np.log10(m[low]):.2f} dB at "
              f"{f[low] / 1e6:.4g} MHz")


def main() -> int:
    folder = simulate()
    plot_responses(folder)
    plot_bias(folder)
    summary(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
