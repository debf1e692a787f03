# ==========================================================================================
# taflay/layout/primitives/guard_ring.py: a closed loop of contacted tap under Metal1
# ==========================================================================================
"""Drawn here, not by the kit's ring generator. The tap keeps CLEAR um from the hole and from
the cell's box, and the NWell CLEAR - NW_E, so a child in the hole and a neighbour outside the
box need no rule of their own against the ring."""
from __future__ import annotations

from taflay.layout.tcl import Cell, LayoutError, Rect, gencell, paint_all, ports, snap

# um from the box (hole or cell) to the tap diffusion. The nwell kind sets it: its NWell
# reaches NW_E past the diffusion, and NWell keeps 0.62 um from an hv device's N+ Activ
# (NW.d1); 0.62 + 0.24 = 0.86 also keeps the diffusion 0.54 um from an hv device's box,
# past which ThickGateOx reaches 0.27 um (TGO.b). The substrate kind uses the same offsets
# so that rings nest by one formula.
CLEAR = 0.86
NW_E = 0.24  # NWell enclosure of the n-tap (NW.e)
CNT_ENC = 0.07  # diffusion enclosure of a contact (Cnt.c); Metal1 covers the diffusion
CNT = 0.16  # contact size (Cnt.a)
CNT_GAP = 0.25  # side strips of contacts stop this far from the top and bottom ones (Cnt.b 0.18)
MIN_WIDTH = snap(CNT + 2 * CNT_ENC)  # the narrowest diffusion that holds a contact

KINDS = {
    # kind: (net, diffusion, contact, well)
    "substrate": ("VSS", "psd", "psc", None),
    "nwell": ("VDD", "nsd", "nsc", "nwell"),
}


# A kit device for the hole of a grid cell: LVS refuses a schematic with no device, so a
# ring alone cannot be judged. Each entry: box size (um) of the generator's cell, its pins
# as rectangles on metal from the box's lower-left (read from the generator's output for
# exactly these parameters), the generator's parameters, and the schematic line.
HOLE_DEVICES = {
    # the nmos's body is the substrate, so LVS sees the ring tie it to VSS
    "sg13_hv_nmos": ((1.68, 1.74),
                     {"D": Rect("metal2", 0.05, 0.4, 0.25, 1.34),
                      "G": Rect("metal2", 0.45, 1.445, 1.23, 1.735),
                      "S": Rect("metal2", 1.43, 0.4, 1.63, 1.34)},
                     {"w": 1.0, "l": 1.0, "nf": 1, "m": 1},
                     "XM1 D G S {body} sg13_hv_nmos w=1u l=1u ng=1 m=1"),
    # the MIM has no body terminal: the one device that sits in an n-well ring's hole
    # with no net left floating; the top plate is TopMetal1 (Magic metal6)
    "cap_cmim": ((3.2, 3.2),
                 {"T": Rect("metal6", 0.78, 0.78, 2.42, 2.42),
                  "BOT": Rect("metal5", 0.0, 0.0, 3.2, 0.5)},
                 {"w": 2.0, "l": 2.0, "nx": 1, "ny": 1},
                 "XC1 T BOT cap_cmim w=2u l=2u m=1"),
}


def hole_origin(width: float = 0.5) -> float:
    """Offset in x and in y of the hole's lower-left corner from the cell's (0, 0)."""
    return snap(2 * CLEAR + width)


def _loop(layer: str, x0: float, y0: float, x1: float, y1: float, w: float) -> list[Rect]:
    """A closed loop of four rectangles, outer box (x0, y0)..(x1, y1), w wide:
    bottom, top, left, right."""
    return [Rect(layer, x0, y0, x1, snap(y0 + w)),
            Rect(layer, x0, snap(y1 - w), x1, y1),
            Rect(layer, x0, snap(y0 + w), snap(x0 + w), snap(y1 - w)),
            Rect(layer, snap(x1 - w), snap(y0 + w), x1, snap(y1 - w))]


def _contacts(layer: str, x0: float, y0: float, x1: float, y1: float, w: float) -> list[Rect]:
    """Contact strips along the middle of a loop of diffusion. The strips do not meet at the
    corners: Magic fills each with its own array of cuts, and two arrays that met would
    put cuts closer than Cnt.b."""
    cw = snap(w - 2 * CNT_ENC)
    a0, b0, a1, b1 = (snap(x0 + CNT_ENC), snap(y0 + CNT_ENC),
                      snap(x1 - CNT_ENC), snap(y1 - CNT_ENC))
    side0, side1 = snap(b0 + cw + CNT_GAP), snap(b1 - cw - CNT_GAP)
    return [Rect(layer, a0, b0, a1, snap(b0 + cw)),
            Rect(layer, a0, snap(b1 - cw), a1, b1),
            Rect(layer, a0, side0, snap(a0 + cw), side1),
            Rect(layer, snap(a1 - cw), side0, a1, side1)]


def build(name: str, kind: str, inner_w: float, inner_h: float, width: float = 0.5,
          hole_device: str | None = None) -> Cell:
    """A guard ring of `kind` around a hole of inner_w x inner_h um; `width` is the tap
    diffusion's width (and its Metal1's). `hole_device` (a key of HOLE_DEVICES) puts one
    kit device in the middle of the hole, for the library's grid cells only."""
    if kind not in KINDS:
        raise LayoutError(f"guard_ring {name}: unknown kind '{kind}' "
                          f"(known: {', '.join(KINDS)})")
    for what, v in (("inner_w", inner_w), ("inner_h", inner_h), ("width", width)):
        if not v > 0:
            raise LayoutError(f"guard_ring {name}: {what} must be positive, got {v}")
        if snap(v) != v:
            raise LayoutError(f"guard_ring {name}: {what} {v} is off the 5 nm grid")
    if width < MIN_WIDTH:
        raise LayoutError(f"guard_ring {name}: width {width} um holds no contact "
                          f"(at least {MIN_WIDTH} um)")
    net, diff, cont, well = KINDS[kind]
    if hole_device is not None:
        _check_hole_device(name, kind, hole_device, inner_w, inner_h)
    h = hole_origin(width)
    W, H = snap(inner_w + 2 * h), snap(inner_h + 2 * h)
    x0, y0, x1, y1 = CLEAR, CLEAR, snap(W - CLEAR), snap(H - CLEAR)

    rects: list[Rect] = []
    if well:
        rects += _loop(well, snap(x0 - NW_E), snap(y0 - NW_E), snap(x1 + NW_E),
                       snap(y1 + NW_E), snap(width + 2 * NW_E))
    rects += _loop(diff, x0, y0, x1, y1, width)
    metal = _loop("metal1", x0, y0, x1, y1, width)
    rects += metal + _contacts(cont, x0, y0, x1, y1, width)

    pins = {net: metal}
    tcl = paint_all(rects)
    devices = ""
    if hole_device is not None:
        (dw, dh), dpins, params, line = HOLE_DEVICES[hole_device]
        dx, dy = snap(h + (inner_w - dw) / 2), snap(h + (inner_h - dh) / 2)
        tcl += "\n" + gencell(hole_device, line.split()[0][1:], dx, dy, **params)
        pins.update({p: [r.moved(dx, dy)] for p, r in dpins.items()})
        devices = line.format(body=net) + "\n"
    tcl += "\n" + ports(pins, list(pins))
    spice = (f"* {kind} guard ring: tap, contacts and Metal1"
             + (f"; {hole_device} in the hole for LVS" if hole_device else "") + "\n"
             f".subckt {name} {' '.join(pins)}\n{devices}.ends {name}\n")
    return Cell(name, tcl, W, H, pins, spice)


def _check_hole_device(name: str, kind: str, device: str, inner_w: float, inner_h: float):
    if device not in HOLE_DEVICES:
        raise LayoutError(f"guard_ring {name}: unknown hole_device '{device}' "
                          f"(known: {', '.join(HOLE_DEVICES)})")
    if device == "sg13_hv_nmos" and kind != "substrate":
        raise LayoutError(f"guard_ring {name}: an nmos in the hole of a {kind} ring has "
                          f"a floating body; use cap_cmim")
    (dw, dh) = HOLE_DEVICES[device][0]
    if inner_w < dw or inner_h < dh:
        raise LayoutError(f"guard_ring {name}: {device} ({dw} x {dh} um) does not fit "
                          f"the hole ({inner_w} x {inner_h} um)")
