# ============================================================================
# input_stage.py : input-region helpers and floorplan of the slice
# ============================================================================

from lovaq_comparator import (CONT, LINE, PAD_LIFT, POLY_ENC, RAIL, RAIL_GAP, SLICE_WIDTH, TRACK_WIDTH,
                              VIA, VIA_END, box, db, micron)

LANDING_PAD = VIA + 2 * VIA_END   # square Metal1 and Metal2 pad under a Via1 or Via2
COLUMN_WIDTH = 0.22
MIN_FINGER = 1.0                  # narrowest finger with separate source and drain lines
RPPD_WIDTH = "0.5u"
RPPD_PITCH = 1.4                  # folded resistor segments, centre to centre

# ----------------------------------------------------------------------------
# Input region floorplan (um, slice coordinates)
# ----------------------------------------------------------------------------
# The nMOS preamplifier sits above the inp and inn lines, against the vss
# rail of the back end, and the pMOS preamplifier is its mirror image below
# them, in an n-well over the bottom rail, which becomes vdd. Each half has
# a pair row next to the lines, a row of tails, bias, clamps, switches and
# second stage against its rail, and a band of Metal2 lanes between them.
# Nets cross rows and halves on Metal3 columns.

INPUT_LOW  = RAIL
INPUT_HIGH = RAIL + 20.0
AXIS       = (INPUT_LOW + INPUT_HIGH) / 2   # mirror line between inp and inn
PAIR_GAP   = 1.4                            # axis to the pair's active edge
LANE_PITCH = 0.5
VDD_STRAP  = (SLICE_WIDTH - 1.2, SLICE_WIDTH - 0.4)
CLOCK_COLUMNS = {"clk": 11.5, "clkb": 18.5}

HALVES = {
    # rail net, well, side (+1 above the axis), pair type, dummy net
    "n": {"rail": "vss", "well": False, "side": 1, "type": "nmos"},
    "p": {"rail": "vdd", "well": True, "side": -1, "type": "pmos"},
}


def half_frame(half):
    """Active-edge heights of a half: the pair's near edge and the rail row's edge."""
    side = HALVES[half]["side"]
    pair_base = AXIS + side * PAIR_GAP
    rail_edge = INPUT_HIGH + 0.2 if side > 0 else INPUT_LOW
    rail_base = rail_edge - side * RAIL_GAP
    return pair_base, rail_base


def lane_y(half, index):
    """Metal2 lane of a half, counted from the pair row towards the rail row."""
    side = HALVES[half]["side"]
    pair_base, rail_base = half_frame(half)
    middle = (pair_base + rail_base) / 2
    return middle + side * (index - 1.5) * LANE_PITCH


# ----------------------------------------------------------------------------
# Landings and Metal3 columns
# ----------------------------------------------------------------------------

class Landings:
    """Horizontal wire pieces (metal, x0, x1, y) by net, where a Metal3 column can land."""

    def __init__(self):
        self.pieces = {}

    def add(self, net, metal, x0, x1, y):
        self.pieces.setdefault(net, []).append((metal, min(x0, x1), max(x0, x1), y))

    def merge(self, other):
        for net, pieces in other.pieces.items():
            self.pieces.setdefault(net, []).extend(pieces)

    def of(self, net):
        return self.pieces.get(net, [])


def land(drawing, net, metal, x, y):
    """Via stack from Metal<metal> up to Metal3 at (x, y), with pads on the levels between."""
    # A lone Metal2 pad is drawn wide for its minimum area (M2.d), and a
    # Metal1 pad low to keep clear of the strips beside a gate bar (M1.b).
    half = LANDING_PAD / 2
    pads = {1: (half, 0.13), 2: (0.27, half) if metal == 1 else (half, half), 3: (half, half)}
    for level in range(metal, 3):
        drawing.rect(f"Via{level}.drawing", box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    for level in range(metal, 4):
        across, up = pads[level]
        drawing.rect(f"Metal{level}.drawing", box(x - across, y - up, x + across, y + up), net)


def column(drawing, net, x, pieces, reach=()):
    """Metal3 column at x landing on every piece that spans x, and running on to the heights in reach."""
    ys = list(reach)
    for metal, x0, x1, y in pieces:
        if not x0 - 1e-6 <= x <= x1 + 1e-6:
            raise ValueError(f"{net}: column at {x:.2f} misses the piece {x0:.2f} to {x1:.2f} at {y:.2f}")
        land(drawing, net, metal, x, y)
        ys.append(y)
    if not ys:
        raise ValueError(f"{net}: column at {x:.2f} lands nowhere")
    ends = LANDING_PAD / 2
    drawing.rect("Metal3.drawing", box(x - COLUMN_WIDTH / 2, min(ys) - ends, x + COLUMN_WIDTH / 2, max(ys) + ends),
                 net)


def lane(drawing, net, y, x0, x1):
    """Metal2 lane between two columns; returns it as a landing piece."""
    half = LANDING_PAD / 2
    drawing.rect("Metal2.drawing", box(min(x0, x1) - half, y - TRACK_WIDTH / 2, max(x0, x1) + half,
                                       y + TRACK_WIDTH / 2), net)
    return (2, min(x0, x1), max(x0, x1), y)


# ----------------------------------------------------------------------------
# Multi-finger device
# ----------------------------------------------------------------------------

def place_fingers(drawing, name, nets, x, base, gates_up, rail=None):
    """A device of ng fingers with its gates strapped beyond the far edge.

    The active edge that faces the rail is at y = base, and the array grows
    away from it (upwards if gates_up). Source and drain strips each join a
    Metal2 line over the whole array. Strips on the rail net are run on
    Metal1 to the rail instead, RAIL_GAP beyond the near edge. Returns the
    landings and the array's width.
    """
    fingers = int(nets["ng"])
    w = micron(nets["w"]) / fingers
    cell = drawing.pcell(nets["type"], {"w": nets["w"], "l": nets["l"], "ng": str(fingers)})
    dbu = drawing.layout.dbu
    away = 1 if gates_up else -1
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, not gates_up, x, base)))
    width = cell.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
    strips = sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                     for s in cell.shapes(drawing.layer("Metal1.drawing")).each()})
    polys = sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                    for s in cell.shapes(drawing.layer("GatPoly.drawing")).each()})
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise RuntimeError(f"{name}: PCell has {len(strips)} strips and {len(polys)} gates for ng={fingers}")
    landings = Landings()

    # source and drain lines
    on_lines = [t for t in ("s", "d") if nets[t] != rail]
    if len(on_lines) == 2 and w < MIN_FINGER:
        raise ValueError(f"{name}: fingers of {w:.2f} um leave no room for two Metal2 lines")
    heights = {"s": 0.3, "d": w - 0.3} if len(on_lines) == 2 else {on_lines[0]: w / 2} if on_lines else {}
    for terminal in ("s", "d"):
        mine = [strip for index, strip in enumerate(strips) if (index % 2 == 0) == (terminal == "s")]
        if nets[terminal] == rail:
            for left, right in mine:
                drawing.rect("Metal1.drawing", box(x + left, base + away * 0.3, x + right,
                                                   base - away * (RAIL_GAP + 0.1)), rail)
            continue
        y = base + away * heights[terminal]
        for left, right in mine:
            middle = x + (left + right) / 2
            drawing.rect("Metal1.drawing", box(middle - LINE / 2, y - 0.145, middle + LINE / 2, y + 0.145),
                         nets[terminal])
            drawing.via(nets[terminal], middle, y, 1, 2)
        x0 = x + (strips[0][0] + strips[0][1]) / 2 - 0.2
        x1 = x + (strips[-1][0] + strips[-1][1]) / 2 + 0.2
        drawing.rect("Metal2.drawing", box(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2), nets[terminal])
        landings.add(nets[terminal], 2, x0 + 0.15, x1 - 0.15, y)

    # gates strapped on Metal1 beyond the far edge
    edge = base + away * (w + PAD_LIFT)
    c0 = edge + away * POLY_ENC
    c1 = c0 + away * CONT
    for left, right in polys:
        middle = x + (left + right) / 2
        drawing.rect("GatPoly.drawing", box(x + left, base + away * w, x + right, edge))
        drawing.rect("GatPoly.drawing", box(middle - CONT / 2 - POLY_ENC, edge, middle + CONT / 2 + POLY_ENC,
                                            c1 + away * POLY_ENC))
        drawing.rect("Cont.drawing", box(middle - CONT / 2, c0, middle + CONT / 2, c1))
    first = x + (polys[0][0] + polys[0][1]) / 2
    last = x + (polys[-1][0] + polys[-1][1]) / 2
    bar0 = min(first, x + strips[0][1]) - 0.13
    bar1 = max(last, x + strips[-1][0]) + 0.13
    y = (c0 + c1) / 2
    drawing.rect("Metal1.drawing", box(bar0, y - 0.13, bar1, y + 0.13), nets["g"])
    landings.add(nets["g"], 1, bar0 + 0.15, bar1 - 0.15, y)
    return landings, width


# ----------------------------------------------------------------------------
# Poly resistor
# ----------------------------------------------------------------------------

def place_rppd(drawing, net_a, net_b, length, segments, x, y):
    """rppd of w = 0.5 um and the given body length, folded into straight segments.

    The segments are separate PCells (b = 0) side by side, linked by Metal1
    at alternate ends, because the PCell's own bends are drawn broken for
    some spacings and are read with a longer body by the kit's LVS. The
    first segment's lower head is net_a. Returns the landings.
    """
    piece = length / segments
    cell = drawing.pcell("rppd", {"w": RPPD_WIDTH, "l": f"{piece:.3f}u", "b": 0})
    dbu = drawing.layout.dbu
    heads = sorted((s.bbox().bottom * dbu, s.bbox().top * dbu, s.bbox().left * dbu, s.bbox().right * dbu)
                   for s in cell.shapes(drawing.layer("Metal1.drawing")).each())
    low, high = heads[0], heads[-1]
    landings = Landings()
    for index in range(segments):
        left = x + index * RPPD_PITCH
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left, y)))
        if index + 1 < segments:
            head = low if index % 2 else high
            drawing.rect("Metal1.drawing", box(left + head[2], y + head[0], left + RPPD_PITCH + head[3],
                                               y + head[1]), f"{net_a}_{net_b}_{index}")
    last = x + (segments - 1) * RPPD_PITCH
    end_head = high if segments % 2 else low
    for net, left, head in ((net_a, x, low), (net_b, last, end_head)):
        middle = left + (head[2] + head[3]) / 2
        drawing.rect("Metal1.drawing", box(left + head[2], y + head[0], left + head[3], y + head[1]), net)
        landings.add(net, 1, middle, middle, y + (head[0] + head[1]) / 2)
    return landings
