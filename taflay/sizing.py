"""Device sizes of the OTA sections, shared by the templates and the layout blocks.

Candidates of the OTA study (docs/studies/ota.md); CHOSEN is the one the cells use. Sizes in
um. A bias mirror unit carries IB (the IB diode, the PMOS reference sink) or IB x ratio as
ratio units (the tail); a PMOS load of IT/2 is two units of the IT/4 reference branch.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Sizing:
    n_w: float      # NMOS bias mirror unit (IB diode, tails, reference sink)
    n_l: float
    p_w: float      # PMOS load source unit
    p_l: float
    pc_w: float     # PMOS load cascode unit
    pc_l: float
    cas_w: float    # NMOS collector cascode at VCAS
    cas_l: float


CANDIDATES = {
    "small": Sizing(n_w=4.0, n_l=4.0, p_w=2.0, p_l=4.0, pc_w=2.0, pc_l=1.0, cas_w=2.0, cas_l=0.5),
    "large": Sizing(n_w=8.0, n_l=8.0, p_w=4.0, p_l=8.0, pc_w=4.0, pc_l=2.0, cas_w=4.0, cas_l=0.5),
}
CHOSEN = "small"


def chosen() -> Sizing:
    return CANDIDATES[CHOSEN]
