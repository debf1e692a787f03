# ==========================================================================================
# doc/studies/noise_shares.py: each kind of source's noise power at five corners
# ==========================================================================================
"""Run from the project's root after doc/studies/noise_thd.sh has made run N1."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from taflay import noise
from taflay.checks import noise_sum

ROOT    = Path(__file__).resolve().parents[2]
RUNS    = ROOT / "build" / "studies" / "noise_thd" / "benches" / "spec" / "noise"
PICTURE = Path(__file__).with_name("noise_shares.png")
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
ROW     = 5.0   # nA, the stretch row's bound
DPI     = 100

# kinds drawn, the small ones merged
GROUPS = {
    "HBT collectors and bases": ("HBT",),
    "R1 and R2":                ("R1 and R2",),
    "NMOS bias mirrors":        ("NMOS bias mirrors",),
    "PMOS loads":               ("PMOS loads and references",),
    "NMOS tails":               ("NMOS tails",),
    "cascodes, replicas, rest": ("NMOS cascodes", "VCAS replicas", "capacitors", "bench",
                                 "others"),
}


def main() -> None:
    shares = {corner: noise_sum.shares(RUNS / corner) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=DPI)
    bottom = [0.0] * len(CORNERS)

    # noise power a group, stacked
    for label, kinds in GROUPS.items():
        power = [sum(shares[c][1][k] ** 2 for k in kinds) * 1e18 for c in CORNERS]
        axis.bar(CORNERS, power, bottom=bottom, label=label)
        bottom = [b + p for b, p in zip(bottom, power)]
        print(f"shares {label:26s} " + " ".join(f"{p:7.2f}" for p in power))

    # hand sum and the row
    hand = [noise.hand_sum(shares[c][2]).total ** 2 * 1e18 for c in CORNERS]
    places = range(len(CORNERS))
    axis.hlines(hand, [x - 0.4 for x in places], [x + 0.4 for x in places], colors="black",
                linewidth=2, label="hand sum, HBTs with R1 and R2")
    axis.axhline(ROW ** 2, color="red", linestyle="--", label="row, 5 nA")
    for corner, total in zip(CORNERS, bottom):
        print(f"total {corner} {total ** 0.5:.3f} nA")
    axis.set_ylabel("output noise power over 10 kHz to 10 MHz (nA$^2$)")
    axis.legend(fontsize=8, loc="upper left", ncol=2)
    axis.set_ylim(0, max(bottom) * 1.45)
    figure.tight_layout()
    figure.savefig(PICTURE)
    print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
