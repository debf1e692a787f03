# ==========================================================================================
# taflay/sizing.py: device sizes shared by the templates and the layout
# ==========================================================================================
"""Sizes in um. CHOSEN is the candidate that the cells use. A bias mirror unit carries IB,
so a tail of IB x ratio is ratio units, and a PMOS load of IT/2 is ratio/2 units of the
reference branch of IB."""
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
    shift_w: float  # NMOS diode of the VCAS replica: VCAS over its emitter node
    shift_l: float


CANDIDATES = {
    "small": Sizing(n_w=4.0, n_l=4.0, p_w=2.0, p_l=4.0, pc_w=2.0, pc_l=1.0, cas_w=2.0, cas_l=0.5,
                    shift_w=0.5, shift_l=8.0),
    "large": Sizing(n_w=8.0, n_l=8.0, p_w=4.0, p_l=8.0, pc_w=4.0, pc_l=2.0, cas_w=4.0, cas_l=0.5,
                    shift_w=0.5, shift_l=8.0),
    "long_tails": Sizing(n_w=8.0, n_l=8.0, p_w=2.0, p_l=4.0, pc_w=2.0, pc_l=1.0, cas_w=2.0,
                         cas_l=0.5, shift_w=0.5, shift_l=8.0),
    "wide_loads": Sizing(n_w=8.0, n_l=8.0, p_w=4.0, p_l=4.0, pc_w=4.0, pc_l=1.0, cas_w=2.0,
                         cas_l=0.5, shift_w=0.5, shift_l=8.0),
}

# long_tails is small with 8 x 8 um NMOS units: Q's sigma over mismatch falls by 33 to 39 %
# and the LP gain's by 40 to 44 %, where 8 x 4 um units leave both as they were (the corners
# and mismatch study, runs M1 and M3). wide_loads doubles the PMOS units' width: the
# reference branch stacks two PMOS diodes over its NMOS sink, and 2 um units leave the sink
# under 0.25 V at slow_hot near k = 2.2, out of saturation, so the loads follow VDD.
CHOSEN = "wide_loads"


def chosen() -> Sizing:
    return CANDIDATES[CHOSEN]


@dataclass(frozen=True)
class Bypass:
    w: float        # sg13_hv_pmos unit, gate on the bias net, channel on VDD
    l: float
    units: int      # on each of VBP and VBPC


@dataclass(frozen=True)
class Resistors:
    w: float        # rppd width, both resistors
    l1: float       # R1 = 1/G1, 13.00 kohm at tt
    l2: float       # R2, 26.20 kohm at tt


@dataclass(frozen=True)
class Segmented:
    w: float        # rppd width
    l: float        # one segment's body
    segments: int   # in series, each with its two heads
    dummies: int    # bodies of the same size beyond each end
    tie: str        # where the dummies' heads go, one of TIES


@dataclass(frozen=True)
class Capacitors:
    side: float     # cap_cmim unit, square
    unit_ff: float  # its model capacitance at tt, sidewall included
    units1: int     # C1
    units2: int     # C2


# A section's VBP and VBPC each hold 3 units of 10 x 6 um to VDD: 0.77 pF at tt, 4.3 fF/um2
# of gate at VBP's 1.15 V under VDD (the VDTA study, section 4).
BYPASS = Bypass(w=10.0, l=6.0, units=3)

# rppd at tt is 260 ohm/sq over w + 0.012 um plus 35 ohm um / w a head (the kit's model),
# 256.9 ohm/sq and 35 ohm at w = 1 um, so these lengths give 13.001 and 26.203 kohm;
# tests/test_passives.py simulates both. R2 stands R2_OVER above 1/G2: the extracted
# biquad's Q sits above eq. (8), and this centres its corners and mismatch in the Q band.
R2_OVER   = 1.0244
RESISTORS = Resistors(w=1.0, l1=50.33, l2=101.72)

# R1 and R2 as drawn (taflay/layout/primitives/rppd.py): 13.003 and 26.204 kohm at tt, each
# within 0.05 % of its single body above; an odd count puts A and B on opposite sides.
# Q follows RB / R2, where RB is the bias resistor's single 1 um body on the same sheet: at
# its width R2 tracks it in sheet and width offset, and the kit's local mismatch (1.5 % um
# over the root of the body's area, 0.01 um^1.5 of width) leaves sigma(RB / R2) near 0.3 %
# against Q's 10 %. A 0.5 um R2 would take a quarter of the area but not track RB's width.
SEGMENTED = {"R1": Segmented(w=1.0, l=9.85,  segments=5, dummies=1, tie="VSS"),
             "R2": Segmented(w=1.0, l=11.06, segments=9, dummies=1, tie="VSS")}

# Where a dummy's two heads go. VSS is the substrate ring: the dummy's poly then sits at the
# substrate's potential and loads neither A nor B. ends joins them to the end of the resistor
# beside it (A or B), so that no field stands between a dummy and its neighbour.
TIES = ("VSS", "ends")

# 1.5 fF/um2 and 40 aF/um of sidewall: an 8.11 um square is 99.96 fF. The design's 82 and
# 47 units gave Q 0.6786 at tt on the extracted biquad, where the array's C1 to C2 coupling
# and the wiring load IN2 more than N1 in proportion; 86 and 45 raise C1/C2 by 9.6 % and
# keep C1 C2 within 0.4 % (the biquad layout study, section 8).
CAPACITORS = Capacitors(side=8.11, unit_ff=100, units1=86, units2=45)


def rppd_ohms(w: float, l: float) -> float:
    """One rppd body with its two heads at tt, in ohm, from the kit's model (w, l in um)."""
    return 260.0 * l / (w + 0.012) + 2 * 35.0 / w
