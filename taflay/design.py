# ==========================================================================================
# taflay/design.py: hand analysis of the biquad's design point
# ==========================================================================================
"""Each output of a section is one collector of an npn13G2 pair, so gm = Ic / 2VT with
Ic = IT/2, and the tail is IT = 4 VT gm. Hand numbers are exact functions of the constants
below. The one simulated number, IDEALITY, names the run that measured it."""
from __future__ import annotations

import math
from dataclasses import dataclass

K_OVER_Q = 8.617333262e-5  # V/K, Boltzmann constant over the elementary charge
T0 = 273.15                # K at 0 C

# Filter paper, section 3, impedances scaled up by ten; eq. (8) gives f0 and Q
GM1 = 62.1e-6   # S
GM2 = 62.1e-6   # S
GM3 = 76.9e-6   # S, equal to G1 by design
GM4 = 73.2e-6   # S
G1 = 76.9e-6    # S, R1 = 1/G1
G2 = 39.1e-6    # S, R2 = 1/G2
C1 = 8.2e-12    # F
C2 = 4.7e-12    # F

# Tail mirror ratio (IB diode : tail), one value a section, so that gm4's can change alone
TAIL_RATIO = {"gm1": 4, "gm2": 4, "gm3": 4, "gm4": 4}
SECTION_GM = {"gm1": GM1, "gm2": GM2, "gm3": GM3, "gm4": GM4}

# gm of the kit's npn13G2 pair over the ideal IT / 4VT at the design tail, tt, 27 C:
# 60.729 uS / 62.1 uS. Simulated, not hand: the ota bench with ideality 1, run S0 of
# the OTA section study (section 4). bias() raises every tail by 1/IDEALITY.
IDEALITY = 0.97792

# Excess delay of a section's output current: its phase lag at 4 MHz over 2 pi f. Simulated,
# not hand: row ota_delay at tt on the extracted ota, 0.59817 ns, in the signoff run of
# commit d7689a7. The Verilog-A model lags each section's input by it.
EXCESS_DELAY = 0.598e-9   # s


class DesignError(ValueError):
    """A design quantity that has no physical meaning (zero or negative gm, C or ratio)."""


def _positive(name: str, value: float) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DesignError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise DesignError(f"{name} must be positive, got {value!r}")
    return float(value)


def vt(temp_c: float) -> float:
    """Thermal voltage kT/q in V at temp_c degrees Celsius."""
    t = _positive("absolute temperature (K)", temp_c + T0)
    return K_OVER_Q * t


def f0(gm1=GM1, gm2=GM2, c1=C1, c2=C2) -> float:
    """Eq. (8): f0 = (1/2pi) sqrt(gm1 gm2 / (C1 C2)), in Hz."""
    gm1, gm2 = _positive("gm1", gm1), _positive("gm2", gm2)
    c1, c2 = _positive("C1", c1), _positive("C2", c2)
    return math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)


def q(gm1=GM1, gm2=GM2, gm4=GM4, g2=G2, c1=C1, c2=C2) -> float:
    """Eq. (8): Q = (G2 / gm4) sqrt(gm1 C1 / (gm2 C2))."""
    gm1, gm2, gm4 = _positive("gm1", gm1), _positive("gm2", gm2), _positive("gm4", gm4)
    g2, c1, c2 = _positive("G2", g2), _positive("C1", c1), _positive("C2", c2)
    return (g2 / gm4) * math.sqrt(gm1 * c1 / (gm2 * c2))


def tail(gm: float, temp_c: float) -> float:
    """Tail current IT = 4 VT gm, in A: each output is one collector at IT/2."""
    return 4 * vt(temp_c) * _positive("gm", gm)


def ratio(section: str) -> int:
    """The tail mirror ratio of a section (gm1..gm4)."""
    if section not in TAIL_RATIO:
        raise DesignError(f"unknown section {section!r}; sections are {', '.join(TAIL_RATIO)}")
    r = TAIL_RATIO[section]
    if not isinstance(r, int) or r <= 0:
        raise DesignError(f"tail ratio of {section} must be a positive integer, got {r!r}")
    return r


def bias(section: str, temp_c: float, ideality: float = IDEALITY) -> float:
    """Bias input current IB = IT / ratio that gives the section its gm at temp_c, in A.

    With ideality != 1 the tail is raised by 1/ideality, the kit device's measured shortfall.
    """
    return tail(SECTION_GM[section], temp_c) / ratio(section) / _positive("ideality", ideality)


@dataclass(frozen=True)
class Row:
    temp_c: float
    vt: float
    it1: float
    it3: float
    it4: float


def tail_table(temps=(0.0, 27.0, 85.0)) -> list[Row]:
    """Tail currents of gm1, gm3 and gm4 at each temperature: hand values, ideality 1."""
    return [Row(t, vt(t), tail(GM1, t), tail(GM3, t), tail(GM4, t)) for t in temps]
