# ==========================================================================================
# taflay/layout/primitives/cap_array.py: common-centroid cap_cmim units in a dummy ring
# ==========================================================================================
"""Top plates are joined on TopMetal2 alone. A TopMetal1 wire that leaves a plate crosses its
MIM's edge, which the kit's extra rule MIM.e (TopMetal1 space to MIM) reports, so each unit
keeps the generator's plate as drawn. A row's track of one net leaves at that net's side for a
TopMetal1 spine beyond the array, and the dummies of a row reach VSS on the free ends of the
tracks that leave at the other side."""
from __future__ import annotations

import math
import re

from taflay import sizing
from taflay.layout.tcl import Cell, LayoutError, Rect, gencell, paint_all, ports, snap

DUMMY = "VSS"

# The generator's unit (read from its output for cap_cmim, Magic 8.3.629)
SIDE_MIN = 2.0   # um, the generator's lmin and wmin
SIDE_MAX = 30.0  # um, its lmax and wmax; it clamps a larger side without an error
BOT_E    = 0.6   # Metal5 past the MIM, all round; the unit's box is the Metal5
TOP_IN   = 0.2   # the top plate (TopMetal1) stops this far inside the MIM

# Kit rules
TM1_S  = 1.64  # TopMetal1 width and space (TM1.a, TM1.b)
TM2_W  = 2.0   # TopMetal2 width and space (TM2.a, TM2.b)
TV2_E  = 0.5   # TopMetal1 and TopMetal2 past a TopVia2 (TV2.c, TV2.d); Magic's via6 border
TV2    = 0.9   # TopVia2 (TV2.a)
TV1_E  = 0.42  # TopMetal1 past a TopVia1 (TV1.d)
V5_IN  = 0.10  # Magic cuts via5 this far inside the painted area, which TV1.c asks of Metal5

# Drawing
PAD       = snap(TV2 + 2 * TV2_E)  # a via6 area that holds one TopVia2
SLOT      = snap(2 * TM2_W)        # track to track, centre to centre, at the least
SPINE     = 2.0                    # TopMetal1 spine: a PAD and 0.05 to spare each side
SPINE_GAP = TM1_S
EDGE_GAP  = 0.85  # unit box to the VSS spine: 0.8 + 0.85 keeps TM1.b to the plates
V5_AREA   = snap(SPINE - 2 * (TV1_E - V5_IN))  # via5 area on a spine: one column of cuts


# ---------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------

def _fail(name, msg):
    raise LayoutError(f"cap_array {name}: {msg}")


def _check_units(name, units):
    if not isinstance(units, dict) or not units:
        _fail(name, f"units must be a non-empty dict of net: count, got {units!r}")
    for net, count in units.items():
        if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", net):
            _fail(name, f"net name {net!r} is not a plain SPICE name")
        if net.upper() == DUMMY:
            _fail(name, f"net {net!r} is the dummies' net; name the nets other than {DUMMY}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            _fail(name, f"count of {net} must be a positive integer, got {count!r}")


def _check_side(name, side):
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not side > 0:
        _fail(name, f"side must be a positive length in um, got {side!r}")
    if abs(side * 100 - round(side * 100)) > 1e-6:
        _fail(name, f"side {side} um is not a multiple of 0.01 um (its half must be on the "
                    f"grid)")
    if not SIDE_MIN <= side <= SIDE_MAX:
        _fail(name, f"side {side} um is outside the kit's {SIDE_MIN} to {SIDE_MAX} um for "
                    f"cap_cmim")


# ---------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------

def _check_rows(name, rows):
    if rows is not None and (isinstance(rows, bool) or not isinstance(rows, int) or rows < 1):
        _fail(name, f"rows must be a positive integer or None, got {rows!r}")


def _shape(name, units, rows_wanted=None) -> tuple[int, int]:
    """Rows and columns inside the ring: the fewest cells with the ring, then the fewest rows
    (the spines run the array's height), at `rows_wanted` rows if given. A net of odd count
    holds the centre, so the grid is odd both ways; with none, the grid has no centre cell,
    which as a dummy could not reach VSS."""
    odd = [n for n, c in units.items() if c % 2]
    if len(odd) > 1:
        _fail(name, f"nets {', '.join(odd)} have odd counts; only one net can hold the "
                    f"centre, so the others cannot be placed point-symmetrically")
    total = sum(units.values())
    if rows_wanted is not None and odd and rows_wanted % 2 == 0:
        _fail(name, f"{rows_wanted} rows: {odd[0]}'s odd count holds the centre, so the "
                    f"grid is odd both ways")
    best = None
    for rows in [rows_wanted] if rows_wanted else range(1, total + 1):
        for cols in range(math.ceil(total / rows), math.ceil(total / rows) + 3):
            centre = rows % 2 == 1 and cols % 2 == 1
            if centre != bool(odd):
                continue
            if not (cols + 2 <= 2 * (rows + 2) and rows + 2 <= 2 * (cols + 2)):
                continue
            key = ((rows + 2) * (cols + 2), rows)
            if best is None or key < best[0]:
                best = (key, rows, cols)
    if best is None:
        rows_said = f" in {rows_wanted} rows" if rows_wanted else ""
        _fail(name, f"no grid within an aspect ratio of 2 holds {total} units{rows_said}")
    return best[1], best[2]


def placement(units: dict[str, int], name: str = "cap_array",
              rows: int | None = None) -> tuple[tuple[str, ...], ...]:
    """The grid of nets, row 0 at the bottom, the dummy ring included (DUMMY on its cells).

    Cells pair with their point mirror. Pairs are dealt from the centre outwards, each to the
    net furthest behind its share, and the outermost pairs left over become dummies, which so
    stand at the ends of rows, next to the ring."""
    _check_units(name, units)
    _check_rows(name, rows)
    rows, cols = _shape(name, units, rows)
    grid: list[list[str | None]] = [[None] * cols for _ in range(rows)]
    mid_row, mid_col = (rows - 1) / 2, (cols - 1) / 2
    remaining = dict(units)
    odd = [n for n, c in units.items() if c % 2]
    if odd:
        grid[rows // 2][cols // 2] = odd[0]
        remaining[odd[0]] -= 1

    pairs = [(r, c) for r in range(rows) for c in range(cols)
             if r * cols + c < (rows - 1 - r) * cols + (cols - 1 - c)]
    pairs.sort(key=lambda p: ((p[0] - mid_row) ** 2 + (p[1] - mid_col) ** 2,
                              math.atan2(p[0] - mid_row, p[1] - mid_col)))
    shares = {n: c // 2 for n, c in remaining.items()}
    dealt = sum(shares.values())
    given = dict.fromkeys(shares, 0)
    for step, (r, c) in enumerate(pairs):
        if step < dealt:
            net = max(shares, key=lambda n: shares[n] * (step + 1) / dealt - given[n])
            given[net] += 1
        else:
            net = DUMMY
        grid[r][c] = grid[rows - 1 - r][cols - 1 - c] = net

    placed = {n: sum(row.count(n) for row in grid) for n in units}
    if placed != units:
        _fail(name, f"placed {placed}, not {units}")
    ring = [DUMMY] * (cols + 2)
    return tuple([tuple(ring)] + [(DUMMY, *row, DUMMY) for row in grid] + [tuple(ring)])


def centroid(grid, net: str) -> tuple[float, float]:
    """(row, column) of a net's units, averaged."""
    cells = [(r, c) for r, row in enumerate(grid) for c, n in enumerate(row) if n == net]
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


# ---------------------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------------------

def _slots(name, nets, side) -> list[tuple[str, str]]:
    """(net, side it leaves by) for each track of a row, from the bottom in even rows and from
    the top in odd ones, so that facing tracks of neighbouring rows carry one net. A single
    net gets a VSS track beside it for the dummies."""
    slots = [(n, "left" if k % 2 == 0 else "right") for k, n in enumerate(nets)]
    if len(slots) == 1:
        slots.append((DUMMY, "both"))
    plate = snap(side - 2 * TOP_IN)
    if snap((len(slots) - 1) * SLOT + PAD) > plate:
        holds = int(round(plate - PAD, 3) // SLOT) + 1 if plate >= PAD else 0
        _fail(name, f"{len(slots)} tracks of TopMetal2 do not fit over a {side} um unit "
                    f"(its plate holds {holds})")
    return slots


def _row_spans(name, i, row, slots):
    """The tracks of one row: (slot, net, first column, last column, columns with a via).
    A column index of -1 or len(row) stands for the spine on that side."""
    ends = len(row)
    spans = []
    if all(n == DUMMY for n in row):
        return [(k, DUMMY, -1, ends, list(range(ends))) for k in range(len(slots))]
    free = {"left": [], "right": []}
    for k, (net, out) in enumerate(slots):
        cols = [c for c, n in enumerate(row) if n == net]
        if net == DUMMY:
            spans.append((k, DUMMY, -1, ends, cols))
            continue
        if not cols:
            free["left"].append(k)
            free["right"].append(k)
        elif out == "left":
            spans.append((k, net, -1, max(cols), cols))
            free["right"].append(k)
        else:
            spans.append((k, net, min(cols), ends, cols))
            free["left"].append(k)
    if slots[-1][0] == DUMMY:
        return spans

    lead = next(c for c, n in enumerate(row) if n != DUMMY)
    tail = max(c for c, n in enumerate(row) if n != DUMMY)
    if any(n == DUMMY for n in row[lead:tail + 1]):
        _fail(name, f"row {i} has a dummy between its units, with no track to VSS")
    for out, cols in (("left", list(range(lead))), ("right", list(range(tail + 1, ends)))):
        if not cols:
            continue
        if not free[out]:
            _fail(name, f"row {i}: no track is free on the {out} for its dummies")
        k = free[out][0]
        spans.append((k, DUMMY, -1, max(cols), cols) if out == "left"
                     else (k, DUMMY, min(cols), ends, cols))
    return spans


# ---------------------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------------------

def build(name: str, units: dict[str, int], side: float = sizing.CAPACITORS.side,
          rows: int | None = None) -> Cell:
    """cap_cmim units of side x side um, `units` of each net, common-centroid in a ring of
    dummies, `rows` rows inside the ring (default: the fewest cells); the bottom plates
    are VSS."""
    _check_side(name, side)
    grid = placement(units, name, rows)
    nets = list(units)
    slots = _slots(name, nets, side)
    rows, cols = len(grid), len(grid[0])

    box = snap(side + 2 * BOT_E)
    plate = snap(side - 2 * TOP_IN)
    pitch_x = snap(plate + TM1_S)
    pitch_y = snap(max(pitch_x, len(slots) * SLOT))
    # tracks of one row as far apart as the plate and the next row allow: less coupling
    spread = math.floor(min(plate - PAD, pitch_y - 2 * TM2_W) / (len(slots) - 1) * 100) / 100
    half = snap(plate / 2 - TV2_E)  # a unit's via6 area, centre to end
    height = snap((rows - 1) * pitch_y + box)

    # spines, left to right: nets that leave left, VSS, array, VSS, nets that leave right
    leaves = dict(slots)
    lefts = [n for n in nets if leaves[n] == "left"][::-1]
    rights = [n for n in nets if leaves[n] == "right"]
    spine_pitch = snap(SPINE + SPINE_GAP)
    array_x = snap(len(lefts) * spine_pitch + SPINE + EDGE_GAP)
    vss_right = snap(array_x + (cols - 1) * pitch_x + box + EDGE_GAP)
    spine_x = {(DUMMY, "left"): snap(array_x - EDGE_GAP - SPINE), (DUMMY, "right"): vss_right}
    spine_x |= {(n, "left"): snap(k * spine_pitch) for k, n in enumerate(lefts)}
    spine_x |= {(n, "right"): snap(vss_right + (k + 1) * spine_pitch)
                for k, n in enumerate(rights)}
    width = snap(vss_right + SPINE + len(rights) * spine_pitch)

    def unit_x(c):
        return snap(array_x + c * pitch_x + box / 2)

    def unit_y(r):
        return snap(r * pitch_y + box / 2)

    def pad(x0, x1, y):
        return Rect("via6", x0, snap(y - PAD / 2), x1, snap(y + PAD / 2))

    # tracks
    metal, cuts = [], []
    reach: dict[tuple[str, str], list[float]] = {}
    for r, row in enumerate(grid):
        for k, net, first, last, vias in _row_spans(name, r, row, slots):
            position = k if r % 2 == 0 else len(slots) - 1 - k
            y = snap(unit_y(r) + (position - (len(slots) - 1) / 2) * spread)
            x0 = spine_x[(net, "left")] if first < 0 else snap(unit_x(first) - half)
            x1 = (snap(spine_x[(net, "right")] + SPINE) if last >= cols
                  else snap(unit_x(last) + half))
            metal.append(Rect("metal7", x0, snap(y - TM2_W / 2), x1, snap(y + TM2_W / 2)))
            cuts += [pad(snap(unit_x(c) - half), snap(unit_x(c) + half), y) for c in vias]
            for out, end in (("left", first), ("right", last)):
                if 0 <= end < cols:
                    continue
                reach.setdefault((net, out), []).append(y)
                x = spine_x[(net, out)]
                cuts.append(pad(snap(x + (SPINE - PAD) / 2), snap(x + (SPINE + PAD) / 2), y))

    # spines
    pins: dict[str, list[Rect]] = {}
    for (net, out), ys in sorted(reach.items(), key=lambda item: spine_x[item[0]]):
        x = spine_x[(net, out)]
        spine = Rect("metal6", x, snap(min(ys) - TM2_W / 2), snap(x + SPINE),
                     snap(max(ys) + TM2_W / 2))
        metal.append(spine)
        pins.setdefault(net, []).append(spine)

    # bottom plates
    sheet = Rect("metal5", spine_x[(DUMMY, "left")], 0, snap(vss_right + SPINE), height)
    pins[DUMMY].append(sheet)
    for out in ("left", "right"):
        x = snap(spine_x[(DUMMY, out)] + SPINE / 2)
        for r in range(rows - 1):
            y = snap((unit_y(r) + unit_y(r + 1)) / 2)
            cuts.append(Rect("via5", snap(x - V5_AREA / 2), snap(y - V5_AREA / 2),
                             snap(x + V5_AREA / 2), snap(y + V5_AREA / 2)))

    # doports 0: the generator would label every unit's plates C1 and C2, the filter's nets
    units_tcl = "\n".join(
        gencell("cap_cmim", f"C{r * cols + c}", snap(array_x + c * pitch_x),
                snap(r * pitch_y), w=f"{side:g}", l=f"{side:g}", nx=1, ny=1, guard=0,
                doports=0)
        for r in range(rows) for c in range(cols))
    order = nets + [DUMMY]
    pins = {n: pins[n] for n in order}
    tcl = "\n".join([units_tcl, paint_all([sheet] + metal + cuts), ports(pins, order)])
    return Cell(name, tcl, width, height, pins, _spice(name, grid, nets, side))


def _spice(name, grid, nets, side) -> str:
    counts = {n: sum(row.count(n) for row in grid) for n in nets + [DUMMY]}
    lines = [f"* cap_array {name}: cap_cmim {side:g} x {side:g} um, "
             f"{len(grid)} x {len(grid[0])} cells, "
             + ", ".join(f"{n} {counts[n]}" for n in nets) + f", dummies {counts[DUMMY]}",
             f".subckt {name} {' '.join(nets)} {DUMMY}"]
    for r, row in enumerate(grid):
        for c, net in enumerate(row):
            lines.append(f"XC{r * len(row) + c} {net} {DUMMY} cap_cmim w={side:g}u "
                         f"l={side:g}u m=1")
    return "\n".join(lines + [f".ends {name}"]) + "\n"
