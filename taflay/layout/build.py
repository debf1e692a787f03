# ==========================================================================================
# taflay/layout/build.py: drawn cells built with batch Magic, in parallel
# ==========================================================================================
"""Build drawn cells with batch Magic, one run folder each."""
from __future__ import annotations

import argparse
import importlib
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from taflay import sizing
from taflay.layout import tcl

ROOT = Path(__file__).resolve().parents[2]

# cell name -> (primitive module, parameters). The grid of signoff/primitives.toml: each cell
# is one primitive's build() with parameters other than the OTA's.
GRID: dict[str, tuple[str, dict]] = {
    # hbt_pair: the OTA's pair is ABBA with 1 dummy a side at the cell's pitch
    "hbt_pair_d2": ("hbt_pair", {"devices": "ABBA", "dummies": 2}),
    "hbt_pair_baab": ("hbt_pair", {"devices": "BAAB", "dummies": 0, "pitch": 7.2}),
    # ota2's pairs are ABBAABBA with 1 dummy a side; this row has none
    "hbt_pair_a4": ("hbt_pair", {"devices": "ABBAABBA", "dummies": 0}),
    # guard_ring: LVS needs a device, so each hole holds one (guard_ring.HOLE_DEVICES)
    "ring_sub": ("guard_ring", {"kind": "substrate", "inner_w": 4.0, "inner_h": 3.0,
                                "hole_device": "sg13_hv_nmos"}),
    "ring_nwell": ("guard_ring", {"kind": "nwell", "inner_w": 3.5, "inner_h": 5.0,
                                  "width": 0.6, "hole_device": "cap_cmim"}),
    # mirror: the OTA's are a 4 x 4 nmos 1:4:1 and a cascoded 2 x 4 pmos 1:2:2
    "mirror_n14": ("mirror", {"kind": "nmos", "w": 2.0, "l": 2.0, "ratios": [1, 4]}),
    "mirror_p111c": ("mirror", {"kind": "pmos", "w": 2.0, "l": 2.0, "ratios": [1, 1, 1],
                                "cascode": True}),
    "mirror_p141": ("mirror", {"kind": "pmos", "w": 3.0, "l": 1.0, "ratios": [1, 4, 1],
                               "dummies": 2}),
    # the kit's shortest nmos, and tracks that rise past a narrow unit
    "mirror_n1111c": ("mirror", {"kind": "nmos", "w": 0.5, "l": 0.45, "ratios": [1, 1, 1, 1],
                                 "dummies": 0, "cascode": True}),
    # a cascode row narrower and shorter than the sources it shields (the OTA's pmos load)
    "mirror_p12s": ("mirror", {"kind": "pmos", "w": 3.0, "l": 2.0, "ratios": [1, 2],
                               "cascode": True, "cw": 2.0, "cl": 0.5}),
    # tracks further apart than the default, rising past short cascoded units
    "mirror_p111w": ("mirror", {"kind": "pmos", "w": 1.0, "l": 1.0, "ratios": [1, 1, 1],
                                "cascode": True, "track_pitch": 0.9}),
    # cascode: the OTA's are 2 x 0.5 um rows of 2 and 4 units, 1 dummy a side
    "cascode_n3": ("cascode", {"w": 1.0, "l": 0.6, "units": 3, "dummies": 2}),
    "cascode_n1": ("cascode", {"w": 0.5, "l": 0.45, "units": 1, "dummies": 0}),
    # moscap: two nets of unequal count at the kit's shortest pmos, and the sections' bypass
    "moscap_ab": ("moscap", {"w": 1.0, "l": 0.4, "units": {"A": 2, "B": 1}}),
    "moscap_bias": ("moscap", {"w": sizing.BYPASS.w, "l": sizing.BYPASS.l,
                               "units": {"VBP": sizing.BYPASS.units,
                                         "VBPC": sizing.BYPASS.units}}),
    # cap_array: a checkerboard of two nets, and the filter's C1 and C2 in 0.1 pF units
    "cap_a2b2": ("cap_array", {"units": {"A": 2, "B": 2}}),
    # C1 and C2 in 13 rows, the biquad's: the array is then no wider than the VDTAs
    "cap_c1c2": ("cap_array", {"units": {"C1": sizing.CAPACITORS.units1,
                                         "C2": sizing.CAPACITORS.units2}, "rows": 13}),
    # rppd: the filter's R1 and R2 (taflay/sizing.py, SEGMENTED), and the kit's narrowest
    # body with its dummies on the resistor's ends
    "rppd_r1": ("rppd", asdict(sizing.SEGMENTED["R1"])),
    "rppd_r2": ("rppd", asdict(sizing.SEGMENTED["R2"])),
    "rppd_w05": ("rppd", {"w": 0.5, "l": 4.0, "segments": 2, "tie": "ends"}),
}

# cell name -> block module whose build(name) draws it; schematics come from the templates
BLOCKS: dict[str, str] = {"ota": "ota", "ota2": "ota", "vdta1": "vdta", "vdta2": "vdta",
                          "biquad": "biquad"}


def _build_primitive(name: str) -> str:
    module, params = GRID[name]
    cell = importlib.import_module(f"taflay.layout.primitives.{module}").build(name, **params)
    tcl.run(cell, ROOT)
    tcl.write_netlist(cell, ROOT)
    return name


def _build_block(name: str) -> str:
    cell = importlib.import_module(f"taflay.layout.blocks.{BLOCKS[name]}").build(name)
    tcl.run(cell, ROOT)
    return name


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", nargs="+", help="primitives, blocks, or cell names")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    jobs = []
    for w in args.what:
        if w == "primitives":
            jobs += [(_build_primitive, n) for n in GRID]
        elif w == "blocks":
            jobs += [(_build_block, n) for n in BLOCKS]
        elif w in GRID:
            jobs.append((_build_primitive, w))
        elif w in BLOCKS:
            jobs.append((_build_block, w))
        else:
            print(f"build: unknown cell or set '{w}'", file=sys.stderr)
            return 2
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(f, n) for f, n in jobs]
        failed = 0
        for fut in futures:
            try:
                print(f"built {fut.result()}")
            except Exception as e:  # every failure is reported, and the run fails
                print(f"build: {e}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
