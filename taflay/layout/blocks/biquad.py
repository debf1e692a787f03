# ==========================================================================================
# taflay/layout/blocks/biquad.py: the biquad from its VDTAs, C1, C2, R1 and R2
# ==========================================================================================
"""vdta1 is mirrored so that both VDTAs' port buses end at one channel between them, where
each net has one Metal4 line. Lines that reach C1 and C2 drop to a band of Metal5 runs over
the capacitor array; the others rise past vdta1, which is the shorter, to R1 and R2 and the
bias pins. The VDD-tied outputs' line lies beside vdta1's VSS spine with VCM's line next to
it, so that no filter node or bias line runs beside a line on VDD."""
from __future__ import annotations

from taflay.layout import build as grid
from taflay.layout import tcl
from taflay.layout.blocks import ota, vdta
from taflay.layout.primitives import cap_array, guard_ring, rppd
from taflay.layout.tcl import VIA_END, Cell, LayoutError, Rect, snap, via
from taflay.netlist import render

# ------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------
CH_EDGE    = 1.0   # VDTA edge to the nearest channel line
CH_PITCH   = 0.8   # channel lines, centre to centre
RUN_W      = 0.4   # a horizontal run on Metal3 or Metal5
BAND_PITCH = 1.6   # Metal5 runs over the array: a TopVia1 pad is 1.36 um
BAND_EDGE  = 2.0   # array top to the first run
RISE_EDGE  = 1.2   # vdta1 top to the first Metal3 run over it
RISE_PITCH = 0.8
PART_GAP   = 2.0   # between R1 and R2, and from a run to a part
RAIL_W     = 1.0   # VDD and VSS rails
RAIL_GAP   = 1.0   # a rail to the cells beside it
TOP_EDGE   = 1.0   # VDD rail to the top edge, where the bias lines end
V5_AREA    = cap_array.V5_AREA   # a TopVia1's area on a 2 um TopMetal1 spine
TM1_W      = cap_array.SPINE     # TopMetal1 spine of the array

# the channel's lines, from vdta1's side
CHANNEL = ["VDD", "VCM", "IB1", "IB2", "IB3", "IB4", "IN1", "IN3", "N1", "IN2", "IOUT"]
# lines that drop to the band over the array, each to its run, from the lowest run
DOWN = ["IN2", "IOUT", "N1"]
PORTS = ["IN1", "IN2", "IN3", "IOUT", "IB1", "IB2", "IB3", "IB4", "VCM", "VDD", "VSS"]
ARRAY = "cap_c1c2"
RING = "biquad_ring"  # the substrate ring round the array
RING_EDGE = snap(rppd.INSET + rppd.RING)  # a resistor cell's edge to its ring's inner side


# ------------------------------------------------------------------------------------------
# The schematic's wiring
# ------------------------------------------------------------------------------------------

def _subckt_ports(text: str, name: str) -> list[str]:
    for line in text.splitlines():
        if line.startswith(f".subckt {name} "):
            return line.split()[2:]
    raise LayoutError(f"no .subckt line in the {name} schematic")


def connections() -> dict[str, dict[str, str]]:
    """Each VDTA and resistor cell that the biquad places -> its pin -> the biquad net, read
    from the biquad's schematic."""
    cells = {v: vdta.vdta_ports(v) for v in render.VDTAS}
    cells |= {c: _subckt_ports(render.resistor(r), c) for r, c in render.RESISTOR_CELLS.items()}
    out = {}
    for line in render.render_biquad().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[-1] in cells:
            name, ports = fields[-1], cells[fields[-1]]
            if len(fields) - 2 != len(ports):
                raise LayoutError(f"the biquad's {fields[0]} has {len(fields) - 2} nodes, "
                                  f"{name} has {len(ports)} pins")
            out[name] = dict(zip(ports, fields[1:-1]))
    missing = [c for c in cells if c not in out]
    if missing:
        raise LayoutError(f"the biquad's schematic has no instance of {', '.join(missing)}")
    return out


def children() -> dict[str, Cell]:
    kids = {v: vdta.build(v) for v in render.VDTAS}
    _, params = grid.GRID[ARRAY]
    kids[ARRAY] = cap_array.build(ARRAY, **params)
    for r, cell in render.RESISTOR_CELLS.items():
        kids[r] = rppd.build(cell, **grid.GRID[cell][1])
    kids[RING] = guard_ring.build(RING, "substrate", kids[ARRAY].width, kids[ARRAY].height,
                                  ota.RING_W)
    return kids


# ------------------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------------------

def _stack(x: float, y: float, top: str) -> list[Rect]:
    """Vias on one spot from Metal1 up to `top` (metal4 or metal5), pads between."""
    rects = ota._stack(x, y)
    if top == "metal5":
        rects += [Rect("metal4", snap(x - ota.PAD), snap(y - ota.PAD), snap(x + ota.PAD),
                       snap(y + ota.PAD)), via("via4", x, y)]
    return rects


def _top_via(x: float, y: float) -> Rect:
    """A TopVia1 area centred on a TopMetal1 spine, with its Metal5 below."""
    h = V5_AREA / 2
    return Rect("via5", snap(x - h), snap(y - h), snap(x + h), snap(y + h))


def _run(layer: str, x0: float, x1: float, y: float) -> Rect:
    return Rect(layer, snap(min(x0, x1)), snap(y - RUN_W / 2), snap(max(x0, x1)),
                snap(y + RUN_W / 2))


# ------------------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------------------

def build(name: str = "biquad") -> Cell:
    """Draw the biquad: the array in its substrate ring at the bottom, the band of runs
    over it, vdta1 mirrored and vdta2 side by side over the band with the channel between
    them, R1 and R2 over vdta1, and the VDD rail on top."""
    if name != render.TOP:
        raise LayoutError(f"the biquad block draws {render.TOP}, not {name!r}")
    kids = children()
    v1, v2, cap, ring = kids["vdta1"], kids["vdta2"], kids[ARRAY], kids[RING]
    wiring = connections()
    # resistor -> (net at A, net at B): A at the cell's bottom, B on top
    ends = {r: (wiring[c]["A"], wiring[c]["B"]) for r, c in render.RESISTOR_CELLS.items()}
    under = [a for a, _ in ends.values()]  # R1's run lowest: R1's stub crosses R2's run
    if len(set(under)) != len(under) or len({b for _, b in ends.values()}) != 1:
        raise LayoutError("R1 and R2 must have ends of their own at A and one net at B")

    rects: list[Rect] = []
    places: list[str] = []
    pins: dict[str, list[Rect]] = {}

    # floorplan
    width_ch = snap(2 * CH_EDGE + (len(CHANNEL) - 1) * CH_PITCH)
    x_v2 = snap(v1.width + width_ch)
    width = snap(max(ring.width, x_v2 + v2.width))
    # the array sits in its ring's hole; the ring's top side runs under the band
    hole = guard_ring.hole_origin(ota.RING_W)
    y_runs = {n: snap(hole + cap.height + BAND_EDGE + k * BAND_PITCH)
              for k, n in enumerate(DOWN)}
    y_vss = snap(max(y_runs.values()) + BAND_PITCH + RAIL_W / 2)
    y_v = snap(y_vss + RAIL_W / 2 + RAIL_GAP)
    top1 = snap(y_v + v1.height)
    top2 = snap(y_v + v2.height)
    y_under = {n: snap(top1 + RISE_EDGE + k * RISE_PITCH) for k, n in enumerate(under)}
    y_r = snap(max(y_under.values()) + PART_GAP)
    r_height = max(kids[r].height for r in ends)
    y_vcm = snap(y_r + r_height + RISE_EDGE)
    y_rail = snap(max(top2, y_vcm + RUN_W / 2) + RAIL_GAP + RAIL_W / 2)
    height = snap(y_rail + RAIL_W / 2 + TOP_EDGE)
    xs = {n: snap(v1.width + CH_EDGE + k * CH_PITCH) for k, n in enumerate(CHANNEL)}

    places.append(tcl.place(RING, "XRING", 0.0, 0.0))
    places.append(tcl.place(ARRAY, "XC", hole, hole))
    places.append(tcl.place("vdta1", "X1", v1.width, y_v, "h"))
    places.append(tcl.place("vdta2", "X2", x_v2, y_v))

    # R1 and R2 over vdta1, R2 beside vdta1's VSS spine
    r_x = {}
    x = snap(v1.width - ota.SPINE - RAIL_GAP)
    for r in ("R2", "R1"):
        x = snap(x - kids[r].width)
        r_x[r] = x
        places.append(tcl.place(kids[r].name, f"X{r}", x, y_r))
        x = snap(x - PART_GAP)

    # channel: each bus to its net's line
    spans: dict[str, list[float]] = {n: [] for n in CHANNEL}
    for name_v, cell, mirrored, x0 in (("vdta1", v1, True, v1.width), ("vdta2", v2, False, x_v2)):
        for pin, net in wiring[name_v].items():
            if pin in ("VDD", "VSS"):
                continue
            if net not in xs:
                raise LayoutError(f"{name_v}.{pin} is on {net}, which has no channel line")
            bus = cell.pin(pin)
            y = snap(y_v + bus.cy)
            line = xs[net]
            edge = snap(x0 - vdta.OVERLAP) if mirrored else snap(x0 + vdta.OVERLAP)
            far = snap(line + VIA_END) if mirrored else snap(line - VIA_END)
            rects += [_run("metal5", edge, far, y), via("via4", line, y)]
            spans[net].append(y)

    # the band: C1 and C2 spines raised on TopMetal1 to their runs, the others to the left
    c1, c2 = cap.pin("C1").moved(hole, hole), cap.pin("C2").moved(hole, hole)
    for net, spine in (("N1", c1), ("IN2", c2)):
        y = y_runs[net]
        rects += [Rect("metal6", spine.x0, snap(spine.y1 - TM1_W), spine.x1,
                       snap(y + TM1_W / 2)), _top_via(spine.cx, y)]
    for net, y in y_runs.items():
        x_end = xs[net]
        left = snap(c1.cx - V5_AREA / 2) if net == "N1" else 0.0
        run = _run("metal5", left, snap(x_end + VIA_END), y)
        rects += [run, via("via4", x_end, y)]
        if net == "IN2":
            rects.append(_run("metal5", x_end, snap(c2.cx + V5_AREA / 2), y))
        spans[net].append(y)
        if net != "N1":
            pins[net] = [run]

    # VSS rail under the VDTAs: their spines, the array by its right TopMetal1 spine
    vss = Rect("metal1", 0.0, snap(y_vss - RAIL_W / 2), width, snap(y_vss + RAIL_W / 2))
    rects.append(vss)
    for x0 in (snap(v1.width - ota.SPINE), x_v2):
        rects.append(Rect("metal1", x0, vss.y0, snap(x0 + ota.SPINE), snap(y_v + 0.5)))
    tie = max(cap.pins["VSS"], key=lambda r: (r.layer == "metal6", r.x0)).moved(hole, hole)
    rects += [Rect("metal6", tie.x0, snap(tie.y1 - TM1_W), tie.x1, snap(y_vss + TM1_W / 2)),
              _top_via(tie.cx, y_vss)] + _stack(tie.cx, y_vss, "metal5")

    # the array's ring to the rail, up from its top right corner
    _, top_side, _, right_side = ring.pins["VSS"]
    rects.append(Rect("metal1", right_side.x0, top_side.y0, right_side.x1, y_vss))
    pins["VSS"] = [vss]

    # over vdta1: R1 and R2's ends to their runs, R's rings to vdta1's VSS spine
    spine = Rect("metal1", snap(v1.width - ota.SPINE), snap(top1 - 0.5), v1.width,
                 snap(y_r + r_height / 2 + RAIL_W))
    rects.append(spine)
    ring_y = snap(y_r + r_height / 2)
    right = spine.x0
    for r in ("R2", "R1"):
        k = kids[r]
        rects.append(Rect("metal1", snap(r_x[r] + k.width - RING_EDGE), snap(ring_y - 0.25),
                          right, snap(ring_y + 0.25)))
        right = snap(r_x[r] + RING_EDGE)
        a_net, _ = ends[r]
        a, b = k.pin("A").moved(r_x[r], y_r), k.pin("B").moved(r_x[r], y_r)
        rects += [Rect("metal2", a.x0, snap(y_under[a_net] - VIA_END), a.x1, snap(a.y0 + 0.5)),
                  via("via2", a.cx, y_under[a_net]),
                  Rect("metal2", b.x0, snap(b.y1 - 0.5), b.x1, snap(y_vcm + VIA_END)),
                  via("via2", b.cx, y_vcm)]
    b_net = next(b for _, b in ends.values())
    for net, y in list(y_under.items()) + [(b_net, y_vcm)]:
        run = _run("metal3", 0.0, snap(xs[net] + VIA_END), y)
        rects += [run, via("via3", xs[net], y)]
        spans[net].append(y)
        pins[net] = [run]

    # VDD rail on top: both VDTAs' spines and the channel's VDD line
    vdd = Rect("metal1", 0.0, snap(y_rail - RAIL_W / 2), width, snap(y_rail + RAIL_W / 2))
    rects += [vdd,
              Rect("metal1", 0.0, snap(top1 - 0.5), ota.SPINE, vdd.y0),
              Rect("metal1", snap(x_v2 + v2.width - ota.SPINE), snap(top2 - 0.5),
                   snap(x_v2 + v2.width), vdd.y0)]
    rects += _stack(xs["VDD"], y_rail, "metal4")
    spans["VDD"].append(y_rail)
    pins["VDD"] = [vdd]

    # channel lines; the bias lines run on to the top edge, where they are the ports
    for net, x in xs.items():
        ys = spans[net]
        if not ys:
            raise LayoutError(f"net {net} has no bus or run to join")
        lo = snap(min(ys) - VIA_END)
        hi = height if net.startswith("IB") else snap(max(ys) + VIA_END)
        line = Rect("metal4", snap(x - ota.LINE_W / 2), lo, snap(x + ota.LINE_W / 2), hi)
        rects.append(line)
        if net.startswith("IB"):
            pins[net] = [Rect("metal4", line.x0, snap(height - 1.0), line.x1, height)]

    missing = [n for n in PORTS if n not in pins]
    if missing:
        raise LayoutError(f"{name}: no shape for port(s) {', '.join(missing)}")
    body = "\n".join(places + [tcl.paint_all(sorted(rects, key=ota._cut_last)),
                               tcl.ports(pins, PORTS)])
    return Cell(name, body, width, height, pins, "", list(kids.values()))
