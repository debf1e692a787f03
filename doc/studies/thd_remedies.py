# ==========================================================================================
# doc/studies/thd_remedies.py: THD of linearised gm1 and gm4 sections, tanh model
# ==========================================================================================
"""Run from the project's root after `make benches`."""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import thd_range  # noqa: E402

from taflay import benches  # noqa: E402

OUT      = thd_range.OUT / "remedies"
TEMPS    = (0, 27, 85)   # C
# name -> (widen, doublet)
VARIANTS = {
    "plain":        (1.0, 0),
    "widen 1.5":    (1.5, 0),
    "widen 2":      (2.0, 0),
    "widen 2.5":    (2.5, 0),
    "widen 3":      (3.0, 0),
    "doublet":      (1.0, 1),
}


def cell(widen: float, doublet: int) -> Path:
    text = thd_range.TANH.read_text().replace(".param widen=1 doublet=0",
                                              f".param widen={widen} doublet={doublet}")
    assert f"widen={widen}" in text, "tanh_biquad.sp has changed shape"
    path = OUT / f"tanh_{widen}_{doublet}.sp"
    path.write_text(text)
    return path


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    deck = benches.render("thd", benches.decks(benches.NODESET)["thd"])
    deck = deck.replace("{vdd}", str(thd_range.VDD)).replace("$ROOT", str(thd_range.ROOT))
    jobs = {}
    for name, (widen, doublet) in VARIANTS.items():
        model = cell(widen, doublet)
        for temp in TEMPS:
            text = deck.replace(".control", f"{thd_range.header(temp)}\n.include {model}\n"
                                ".control", 1)
            folder = OUT / f"{name.replace(' ', '_')}_{temp}c"
            jobs[(name, temp)] = (folder, text)

    # one ngspice a job, each on one thread
    with ThreadPoolExecutor(max_workers=thd_range.JOBS) as pool:
        done = dict(zip(jobs, pool.map(lambda job: thd_range.tanh_run(*job), jobs.values())))

    failed = [f"{name} at {temp} C" for (name, temp), result in done.items() if result is None]
    for name in VARIANTS:
        cells = []
        for temp in TEMPS:
            result = done[(name, temp)]
            cells.append("failed" if result is None else
                         f"{result[1.0]:.3g} {result[benches.K_LOW]:.3g}")
        print(f"remedy {name:10s} " + " | ".join(f"{t} C {c}" for t, c in zip(TEMPS, cells)))
    for line in failed:
        print(f"thd_remedies: no THD for {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
