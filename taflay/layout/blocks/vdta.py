# ==========================================================================================
# taflay/layout/blocks/vdta.py: VDTAs vdta1 and vdta2 from OTA cells and primitives
# ==========================================================================================
from __future__ import annotations

from taflay import sizing
from taflay.layout import tcl
from taflay.layout.blocks import ota
from taflay.layout.primitives import cascode, guard_ring, hbt_pair, mirror
from taflay.layout.tcl import VIA_END, Cell, LayoutError, Rect, snap, via
from taflay.netlist import render

BUS_W = 0.4        # Metal5 bus
BUS_PITCH = 0.8
CHANNEL_EDGE = 0.6  # cell edge to the nearest bus centre
M4_SPACE = 0.21    # Metal4 to Metal4 (M4.b)
OVERLAP = 0.1      # a line's extension reaches this far into the cell it leaves

# ------------------------------------------------------------------------------------------
# Section pins and the nets they join
# ------------------------------------------------------------------------------------------

# VDTA -> (section 1's pin -> net, section 2's pin -> net); an OTA's VDD and VSS are spines
SECTION_NETS = {
    "vdta1": ({"INP": "P", "INN": "N", "OP": "ZP", "ON": "ZN", "IB": "IBA", "VCAS": "VCAS"},
              {"INP": "ZP", "INN": "VCM", "OP": "XP", "ON": "XN", "IB": "IBB",
               "VCAS": "VCAS"}),
    "vdta2": ({"INP": "P", "INN": "N", "OP": "ZP", "ON1": "ZN1", "ON2": "ZN2", "IB": "IBA",
               "VCAS": "VCAS"},
              {"INP": "ZP", "INN": "VCM", "OP": "XP", "ON": "XN", "IB": "IBB",
               "VCAS": "VCAS"}),
}
# the channel that carries each port's bus out to the left edge
CHANNEL_B_PORTS = ("XP", "XN", "IBB", "VCM")
# the replica band's lines that reach both channels
BAND_PORTS = ["IBA", "VCAS", "VCM"]
PASS = "ZP"  # section 1's Z+ output crosses the band to section 2's input
SHIELD = "VCM"  # the bus that runs between a VDD-tied output's bus and the others


# ------------------------------------------------------------------------------------------
# VCAS replica band
# ------------------------------------------------------------------------------------------

def band_children(name: str) -> dict[str, Cell]:
    s = sizing.chosen()
    pair = hbt_pair.build(f"{name}_pair", devices="ABBA", dummies=1)
    sub = guard_ring.build(f"{name}_sub", "substrate", pair.width, pair.height, ota.RING_W)
    well = guard_ring.build(f"{name}_well", "nwell", sub.width, sub.height, ota.RING_W)
    return {
        "sink": cascode.build(f"{name}_sink", snap(s.n_w / 2), s.n_l, 3, dummies=0),
        "pair": pair, "sub": sub, "well": well,
        "shift": cascode.build(f"{name}_shift", s.shift_w, s.shift_l, 1, dummies=0),
        "crep": cascode.build(f"{name}_crep", s.cas_w, s.cas_l, 1),
        "pmos": mirror.build(f"{name}_pmos", "pmos", s.p_w, s.p_l, [1, 1]),
    }


def band(name: str, width: float) -> Cell:
    """The replica's devices in bands from the bottom: the IB sinks, the pair in its rings,
    the shift diode, the collector's cascode, the PMOS source; `width` wide, its spines at
    both edges."""
    c = band_children(name)
    inner = max(k.width for k in c.values())
    if width < snap(2 * (ota.SPINE + ota.SIDE_GAP) + inner):
        raise LayoutError(f"{name}: {width} um is narrower than the replica's widest row")
    x_axis = snap(width / 2)
    plan, y = ota._Plan(), 0.0

    def left(cell: Cell) -> float:
        return snap(x_axis - cell.width / 2)

    k = c["sink"]
    plan.put(k, "XSINK", left(k), y, {"G": "IBA", "D1": "PR", "S1": "VSS", "D2": "ER",
                                      "S2": "VSS", "D3": "ER", "S3": "VSS", "VSS": "VSS"})
    y = snap(y + k.height + ota.BAND_GAP)

    h = guard_ring.hole_origin(ota.RING_W)
    x = left(c["well"])
    plan.put(c["well"], "XWELL", x, y, {})
    plan.put(c["sub"], "XSUB", snap(x + h), snap(y + h), {})
    plan.put(c["pair"], "XPAIR", snap(x + 2 * h), snap(y + 2 * h),
             {"C1": "CR", "C2": "CR", "B1": "VCM", "B2": "VCM", "E": "ER"})
    rings = [(x, y)]
    y = snap(y + c["well"].height + ota.BAND_GAP)

    for key, nets in (("shift", {"G": "VCAS", "D1": "VCAS", "S1": "ER", "VSS": "VSS"}),
                      ("crep", {"G": "VCAS", "D1": "VDD", "S1": "CR", "VSS": "VSS"})):
        k = c[key]
        plan.put(k, f"X{key.upper()}", left(k), y, nets)
        y = snap(y + k.height + ota.BAND_GAP)

    k = c["pmos"]
    plan.put(k, "XPMOS", left(k), y, {"G": "PR", "D1": "VCAS", "VDD": "VDD"})
    height = snap(y + k.height)

    # the collector cascode's row is the narrowest: its three nets take the centre
    centre = ["VCAS", "VDD", "CR"]
    outer = ["ER", "PR", "IBA", "VCM", "VSS"]
    pins = ota._lines(plan, x_axis, centre, outer, BAND_PORTS, height)
    slot = len(outer)
    xp = snap(x_axis + (1 if slot % 2 else -1) * ((len(centre) - 1) / 2 + 1 + slot // 2)
              * ota.LINE_PITCH)
    line = Rect("metal4", snap(xp - ota.LINE_W / 2), 0.0, snap(xp + ota.LINE_W / 2), height)
    plan.rects.append(line)
    pins[PASS] = [line]
    pins |= ota._supplies(plan, c, rings, width, height)
    body = "\n".join(plan.tcl + [tcl.paint_all(sorted(plan.rects, key=ota._cut_last)),
                                 tcl.ports(pins, BAND_PORTS + [PASS, "VDD", "VSS"])])
    return Cell(name, body, width, height, pins, "", list(c.values()))


# ------------------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------------------

def _ends(cell: Cell, x: float, y: float, nets: dict[str, str]) -> list[tuple[str, Rect]]:
    """(net, line) of each of a placed cell's Metal4 port lines that `nets` names."""
    return [(nets[p], r.moved(x, y)) for p, rs in cell.pins.items() if p in nets
            for r in rs if r.layer == "metal4"]


def _order(below: list, above: list, ports: set[str], tied: tuple[str, ...] = ()) -> list[str]:
    """The nets that get a bus, from the lowest. A net gets one where it has two lines or is
    a port of the channel. Where a line from below and one from above of two nets share an
    x, the net from below takes the lower bus, so that their extensions never meet; other
    nets seen only below go low and those seen only above go high. Outputs that the biquad
    ties to VDD (`tied`) take the top buses with VCM's bus under them, so that no filter
    node's bus lies beside a bus on VDD."""
    count: dict[str, int] = {}
    sides: dict[str, set[str]] = {}
    for side, lines in (("below", below), ("above", above)):
        for net, _ in lines:
            count[net] = count.get(net, 0) + 1
            sides.setdefault(net, set()).add(side)
    routed = [n for n in count if count[n] > 1 or n in ports or n in tied]
    if tied and SHIELD not in count:
        raise LayoutError(f"channel: no {SHIELD} line to shield {', '.join(tied)}")
    if tied and SHIELD not in routed:
        routed.append(SHIELD)
    under = {n: set() for n in routed}  # net -> nets whose bus must lie under its own
    for a, ra in below:
        for b, rb in above:
            if a != b and a in under and b in under and \
                    abs(ra.cx - rb.cx) < snap(ota.LINE_W + M4_SPACE):
                under[b].add(a)

    def rank(n: str) -> tuple:
        return (0 if sides[n] == {"below"} else 2 if sides[n] == {"above"} else 1, n)

    order: list[str] = []
    while len(order) < len(routed):
        ready = [n for n in routed if n not in order and under[n] <= set(order)]
        if not ready:
            left = [n for n in routed if n not in order]
            raise LayoutError(f"channel: the lines of {', '.join(left)} cross each other")
        order.append(min(ready, key=rank))
    if tied:
        top = [SHIELD] + [n for n in order if n in tied]
        order = [n for n in order if n not in top] + top
        for i, n in enumerate(order):
            if not under[n] <= set(order[:i]):
                raise LayoutError(f"channel: the lines of {n} and "
                                  f"{', '.join(sorted(under[n] - set(order[:i])))} cross "
                                  f"once {', '.join(tied)} take the top")
    return order


def channel_height(below: list, above: list, ports: set[str], tied: tuple = ()) -> float:
    return snap(2 * CHANNEL_EDGE + (len(_order(below, above, ports, tied)) - 1) * BUS_PITCH)


def _channel(y0: float, below: list, above: list, ports: set[str],
             tied: tuple = ()) -> tuple[list, dict]:
    """Buses between two cells: `below` lines end at y0, `above` lines start at the
    channel's top. Returns the shapes and each port's bus. The shield's bus spans the
    tied buses as well as its own lines."""
    order = _order(below, above, ports, tied)
    y1 = snap(y0 + channel_height(below, above, ports, tied))
    bus_y = {n: snap(y0 + CHANNEL_EDGE + i * BUS_PITCH) for i, n in enumerate(order)}

    rects, extensions, xs = [], [], {n: [] for n in order}
    for side, lines in (("below", below), ("above", above)):
        for net, r in lines:
            if net not in bus_y:
                continue
            cy = bus_y[net]
            ext = (Rect("metal4", r.x0, snap(y0 - OVERLAP), r.x1, snap(cy + VIA_END))
                   if side == "below" else
                   Rect("metal4", r.x0, snap(cy - VIA_END), r.x1, snap(y1 + OVERLAP)))
            extensions.append((net, ext))
            rects += [ext, via("via4", r.cx, cy)]
            xs[net].append(r.cx)
    for i, (na, a) in enumerate(extensions):
        for nb, b in extensions[i + 1:]:
            if na != nb and a.x0 < b.x1 + M4_SPACE and b.x0 < a.x1 + M4_SPACE \
                    and a.y0 < b.y1 + M4_SPACE and b.y0 < a.y1 + M4_SPACE:
                raise LayoutError(f"channel at y={y0}: the lines of {na} and {nb} meet at "
                                  f"x={a.cx}..{b.cx}")

    buses = {}
    for net in order:
        cy = bus_y[net]
        span = xs[net] + ([x for t in tied for x in xs[t]] if tied and net == SHIELD else [])
        x0 = 0.0 if net in ports or (tied and net == SHIELD) else snap(min(span) - VIA_END)
        bus = Rect("metal5", x0, snap(cy - BUS_W / 2), snap(max(span) + VIA_END),
                   snap(cy + BUS_W / 2))
        rects.append(bus)
        if net in ports:
            buses[net] = [bus]
    return rects, buses


# ------------------------------------------------------------------------------------------
# VDTA
# ------------------------------------------------------------------------------------------

def build(name: str) -> Cell:
    """Draw vdta1 or vdta2: section 1, channel A, the replica band, channel B, section 2 from
    the bottom, left-aligned so that their VSS spines meet. A channel joins the Metal4 lines
    that end at its edges with Metal5 buses; a port's bus runs on to the left edge."""
    if name not in render.VDTAS:
        raise LayoutError(f"unknown VDTA {name!r}; VDTAs are {', '.join(render.VDTAS)}")
    first, second = render.VDTAS[name]
    x1 = ota.build(render.SECTIONS[first], first)
    x2 = ota.build(render.SECTIONS[second], second)
    nets1, nets2 = SECTION_NETS[name]
    width = max(x1.width, x2.width)
    rep = band(f"{name}_rep", width)
    order = vdta_ports(name)
    ports_a = {n for n in order if n not in CHANNEL_B_PORTS and n not in ("VDD", "VSS")}
    ports_b = set(CHANNEL_B_PORTS)
    on_vdd = tied(name)
    tied_a = tuple(n for n in on_vdd if n in ports_a)
    tied_b = tuple(n for n in on_vdd if n in ports_b)
    rep_nets = {n: n for n in BAND_PORTS + [PASS]}

    places, rects, pins = [], [], {}
    y_rep = snap(x1.height + channel_height(_ends(x1, 0, 0, nets1), _ends(rep, 0, 0, rep_nets),
                                            ports_a, tied_a))
    y_b = snap(y_rep + rep.height)
    y_x2 = snap(y_b + channel_height(_ends(rep, 0, 0, rep_nets), _ends(x2, 0, 0, nets2),
                                     ports_b, tied_b))
    height = snap(y_x2 + x2.height)
    rects_a, buses_a = _channel(x1.height, _ends(x1, 0, 0, nets1),
                                _ends(rep, 0, y_rep, rep_nets), ports_a, tied_a)
    rects_b, buses_b = _channel(y_b, _ends(rep, 0, y_rep, rep_nets),
                                _ends(x2, 0, y_x2, nets2), ports_b, tied_b)
    rects += rects_a + rects_b
    pins |= buses_a | buses_b

    for cell, inst, y in ((x1, "X1", 0.0), (rep, "XREP", y_rep), (x2, "X2", y_x2)):
        places.append(tcl.place(cell.name, inst, 0.0, y))
        if cell.width < width:  # its VDD spine to the block's
            rects.append(Rect("metal1", snap(cell.width - ota.SPINE), y, width,
                              snap(y + ota.SPINE)))
    vss = Rect("metal1", 0.0, 0.0, ota.SPINE, height)
    vdd = Rect("metal1", snap(width - ota.SPINE), 0.0, width, height)
    rects += [vss, vdd]
    pins |= {"VSS": [vss], "VDD": [vdd]}

    missing = [n for n in order if n not in pins]
    if missing:
        raise LayoutError(f"{name}: no shape for port(s) {', '.join(missing)}")
    body = "\n".join(places + [tcl.paint_all(sorted(rects, key=ota._cut_last)),
                               tcl.ports(pins, order)])
    return Cell(name, body, width, height, pins, "", [x1, rep, x2])


def tied(name: str) -> tuple[str, ...]:
    """The VDTA's outputs that the biquad's schematic ties to VDD, in pin order."""
    ports = vdta_ports(name)
    for line in render.render_biquad().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[-1] == name:
            nodes = fields[1:-1]
            if len(nodes) != len(ports):
                raise LayoutError(f"the biquad's {fields[0]} has {len(nodes)} nodes, {name} "
                                  f"has {len(ports)} pins")
            return tuple(p for p, n in zip(ports, nodes) if n == "VDD" and p != "VDD")
    raise LayoutError(f"the biquad's schematic has no instance of {name}")


def vdta_ports(name: str) -> list[str]:
    """The VDTA's pins in order, read from its rendered schematic's .subckt line."""
    for line in render.render_vdta(name, children=False).splitlines():
        if line.startswith(f".subckt {name} "):
            return line.split()[2:]
    raise LayoutError(f"no .subckt line in the {name} schematic")
