# ==========================================================================================
# taflay/layout/primitives/hbt_pair.py: four npn13G2 in one common-centroid row
# ==========================================================================================
"""The devices are the kit's npn13G2 cell read from sg13g2_pr.gds (tcl.script reads it with
`gds readonly true`), placed by their origin, the emitter's centre."""
from __future__ import annotations

from taflay.layout.tcl import Cell, LayoutError, Rect, paint_all, place, ports, snap

DEVICE = "npn13G2"
NAMES = "ABCDEFGH"  # a side's devices, Q1A, Q1B, ... in the order of the row
# The cell's GDS box from its origin. Magic's box is 0.07 um smaller on each side (it omits
# the pSD ring), so pitch by this one.
DEV_X0, DEV_Y0, DEV_X1, DEV_Y1 = -3.35, -3.33, 3.35, 3.78
DEV_W = snap(DEV_X1 - DEV_X0)
PSD_B = 0.31  # the cell's pSD ring reaches its box: abut two, or keep them pSD.b apart
# Terminals of the kit cell, from its origin (read from sg13g2_pr.gds)
C_PAD = (-0.925, 1.01, 0.925, 1.25)  # Metal1
B_PAD = (-0.975, -1.26, 0.975, -1.02)  # Metal1
E_PLATE = (-0.925, -0.785, 0.925, 0.77)  # Metal2, between the two pads
# The plate and a riser are both wider than 0.39 um and face each other over 1.4 um, so
# they need M2.e's 0.24 um, not M2.b's 0.21 um. The kit deck does not report a short space
# between two wide lines.
M2_E = 0.24

# The drawn emitter, 0.07 x 0.90 um (the cell's Ae label), as the kit's LVS format writes it.
# The model ignores le and we and signoff's LVS compares only the emitter count (m x Nx),
# so they document the device rather than steer a check.
SPICE_PARAMS = "le=0.9u we=0.07u"

STRAP = 0.4  # strap width
GAP = 0.4  # strap to strap, and strap to the device row
VSS_H = 0.6  # height of the VSS Metal1 over its tap
TAP_IN = 0.05  # the tap's diffusion inside the VSS Metal1 (its pSD grows 0.03 past it)
CNT_ENC = 0.07  # diffusion enclosure of a contact (Cnt.c)
RISER = 0.7  # half width of a Metal2 riser on a collector or a base
VIA1_HALF = 0.6  # half length of the via1 row on a collector or base pad
PAD_IN = 0.02  # the via1 row inside the pad's long edges: the pad is 0.24 high, a cut 0.19
VIA2_HALF = 0.5  # half length of the via2 row where a riser meets its strap
STRAP_IN = 0.1  # the via2 row inside the strap's edges (Metal3 endcap 0.05)
E_RISER = 0.3  # half width of a Metal3 riser on an emitter
E_VIA = (-0.2, -0.6, 0.2, 0.6)  # via2 on the emitter's Metal2 plate, from the origin
D_RISER = 0.5  # half width of a dummy's Metal1 riser


def _rect(layer: str, r: tuple, dx: float, dy: float) -> Rect:
    return Rect(layer, snap(r[0] + dx), snap(r[1] + dy), snap(r[2] + dx), snap(r[3] + dy))


def _check(name: str, devices: str, dummies: int, pitch: float):
    if not devices:
        raise LayoutError(f"hbt_pair {name}: empty device pattern")
    if set(devices) - {"A", "B"}:
        raise LayoutError(f"hbt_pair {name}: pattern '{devices}' holds letters other "
                          f"than A and B")
    if len(devices) % 2:
        raise LayoutError(f"hbt_pair {name}: pattern '{devices}' has odd length "
                          f"{len(devices)}; a common centroid needs an even row")
    if devices.count("A") != devices.count("B"):
        raise LayoutError(f"hbt_pair {name}: pattern '{devices}' must hold as many A as B")
    if devices.count("A") > len(NAMES):
        raise LayoutError(f"hbt_pair {name}: pattern '{devices}' holds more than "
                          f"{len(NAMES)} devices a side")
    if devices != devices[::-1]:
        raise LayoutError(f"hbt_pair {name}: pattern '{devices}' is not common-centroid "
                          f"(it must read the same from both ends)")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise LayoutError(f"hbt_pair {name}: dummies must be a whole number >= 0, "
                          f"got {dummies!r}")
    if not pitch > 0:
        raise LayoutError(f"hbt_pair {name}: pitch must be positive, got {pitch}")
    if snap(pitch) != pitch:
        raise LayoutError(f"hbt_pair {name}: pitch {pitch} is off the 5 nm grid")
    if pitch < DEV_W:
        raise LayoutError(f"hbt_pair {name}: pitch {pitch} um is under the npn13G2 cell's "
                          f"width {DEV_W} um")
    if DEV_W < pitch < snap(DEV_W + PSD_B):
        raise LayoutError(f"hbt_pair {name}: pitch {pitch} um leaves a gap under "
                          f"{PSD_B} um between the devices' pSD rings (pSD.b); use "
                          f"{DEV_W} (abutted) or at least {snap(DEV_W + PSD_B)}")


def pattern(per_side: int) -> str:
    """The common-centroid row of per_side devices a side: ABBA, ABBAABBA, ..."""
    if not isinstance(per_side, int) or isinstance(per_side, bool) or per_side < 2 \
            or per_side % 2:
        raise LayoutError(f"hbt_pair: devices a side must be an even whole number >= 2, "
                          f"got {per_side!r}")
    return "ABBA" * (per_side // 2)


def _row(devices: str, dummies: int) -> list[tuple[str, str | None]]:
    """(instance, side) from left to right; side None for a dummy."""
    row: list[tuple[str, str | None]] = []
    count = {"A": 0, "B": 0}
    for d in devices:
        row.append((f"Q{1 if d == 'A' else 2}{NAMES[count[d]]}", d))
        count[d] += 1
    left = [(f"QD{i + 1}", None) for i in range(dummies)]
    right = [(f"QD{dummies + i + 1}", None) for i in range(dummies)]
    return left + row + right


def build(name: str, devices: str = "ABBA", dummies: int = 1,
          pitch: float | None = None) -> Cell:
    """A row of npn13G2: `devices` a common-centroid pattern of A (side 1) and B (side 2),
    `dummies` shorted devices at each end, `pitch` the device spacing in um (default the
    cell's GDS width)."""
    pitch = DEV_W if pitch is None else pitch
    _check(name, devices, dummies, pitch)
    row = _row(devices, dummies)
    width = snap((len(row) - 1) * pitch + DEV_W)

    def strap(y0: float) -> Rect:
        return Rect("metal3", 0.0, y0, width, snap(y0 + STRAP))

    y_b2 = snap(VSS_H + GAP)
    y_b1 = snap(y_b2 + STRAP + GAP)
    y_e = snap(y_b1 + STRAP + GAP)
    row_y0 = snap(y_e + STRAP + GAP)
    oy = snap(row_y0 - DEV_Y0)  # device origin
    y_c1 = snap(row_y0 + (DEV_Y1 - DEV_Y0) + GAP)
    y_c2 = snap(y_c1 + STRAP + GAP)
    height = snap(y_c2 + STRAP)
    pins = {"C1": [strap(y_c1)], "C2": [strap(y_c2)], "B1": [strap(y_b1)],
            "B2": [strap(y_b2)], "E": [strap(y_e)],
            "VSS": [Rect("metal1", 0.0, 0.0, width, VSS_H)]}

    # p-tap under VSS: the substrate is every npn13G2's bn
    tap = Rect("psd", TAP_IN, TAP_IN, snap(width - TAP_IN), snap(VSS_H - TAP_IN))
    rects = [tap, Rect("psc", snap(tap.x0 + CNT_ENC), snap(tap.y0 + CNT_ENC),
                       snap(tap.x1 - CNT_ENC), snap(tap.y1 - CNT_ENC))]
    places = []
    for i, (inst, side) in enumerate(row):
        ox = snap(-DEV_X0 + i * pitch)
        places.append(place(DEVICE, inst, ox, oy))
        rects += _dummy(ox, oy) if side is None else _wires(
            ox, oy, pins["C1" if side == "A" else "C2"][0],
            pins["B1" if side == "A" else "B2"][0], pins["E"][0])
    rects += [r for rs in pins.values() for r in rs]

    tcl = "\n".join(places) + "\n" + paint_all(rects) + "\n" + ports(pins, list(pins))
    return Cell(name, tcl, width, height, pins, _spice(name, row))


def _wires(ox: float, oy: float, c: Rect, b: Rect, e: Rect) -> list[Rect]:
    """Risers of one active device, origin (ox, oy), to its collector, base and emitter
    straps. A riser crosses another net's strap only on the other metal."""
    def via2(strap: Rect) -> Rect:
        return Rect("via2", snap(ox - VIA2_HALF), snap(strap.y0 + STRAP_IN),
                    snap(ox + VIA2_HALF), snap(strap.y1 - STRAP_IN))

    def via1(pad: tuple) -> Rect:
        return Rect("via1", snap(ox - VIA1_HALF), snap(oy + pad[1] + PAD_IN),
                    snap(ox + VIA1_HALF), snap(oy + pad[3] - PAD_IN))

    x0, x1 = snap(ox - RISER), snap(ox + RISER)
    return [
        # collector: Metal2 from its pad up to its strap
        Rect("metal2", x0, snap(oy + E_PLATE[3] + M2_E), x1, c.y1), via1(C_PAD), via2(c),
        # base: the same, downwards
        Rect("metal2", x0, b.y0, x1, snap(oy + E_PLATE[1] - M2_E)), via1(B_PAD), via2(b),
        # emitter: Metal3 from its Metal2 down to the E strap, the nearest one
        Rect("metal3", snap(ox - E_RISER), e.y0, snap(ox + E_RISER),
             snap(oy + E_VIA[3] + STRAP_IN)),
        _rect("via2", E_VIA, ox, oy),
    ]


def _dummy(ox: float, oy: float) -> list[Rect]:
    """A dummy: Metal1 over collector, base and emitter pads, and down to VSS."""
    return [_rect("metal1", (B_PAD[0], B_PAD[1], B_PAD[2], C_PAD[3]), ox, oy),
            Rect("metal1", snap(ox - D_RISER), 0.0, snap(ox + D_RISER), snap(B_PAD[1] + oy))]


def _spice(name: str, row) -> str:
    nets = {"A": ("C1", "B1"), "B": ("C2", "B2")}
    lines = [f"* hbt_pair: npn13G2 row {' '.join(i for i, _ in row)}",
             f".subckt {name} C1 C2 B1 B2 E VSS"]
    for inst, side in row:
        c, b, e = (nets[side] + ("E",)) if side else ("VSS", "VSS", "VSS")
        lines.append(f"X{inst} {c} {b} {e} VSS {DEVICE} {SPICE_PARAMS}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
