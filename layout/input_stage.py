# ============================================================================
# input_stage.py : device and via helpers for the input region
# ============================================================================

from lovaq_comparator import CONT, LINE, MIN_TRACK, PAD_LIFT, POLY_ENC, TRACK_WIDTH, VIA, VIA_END, box, db, micron

LANDING_PAD  = VIA + 2 * VIA_END  # square Metal1 and Metal2 pad under a Via1 or Via2
COLUMN_WIDTH = 0.22


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

def land(drawing, net, metal, x, y, bare=False):
    """Via stack from Metal<metal> up to Metal3 at (x, y), with pads on the levels between.

    bare leaves out the Metal2 pad where a Via2 sits on a lane.
    """
    # A lone Metal2 pad is drawn tall for its minimum area (M2.d), and a
    # Metal1 pad low to keep clear of the strips beside a gate bar (M1.b).
    half = LANDING_PAD / 2
    pads = {1: (half, 0.13), 2: (half, 0.27) if metal == 1 else (half, half), 3: (half, half)}
    for level in range(metal, 3):
        drawing.rect(f"Via{level}.drawing", box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    for level in range(metal + 1 if bare else metal, 4):
        across, up = pads[level]
        drawing.rect(f"Metal{level}.drawing", box(x - across, y - up, x + across, y + up), net)


# ----------------------------------------------------------------------------
# Multi-finger device
# ----------------------------------------------------------------------------

class Fingers:
    """A device of ng fingers in a row with its gates strapped on a Metal1 bar on the channel side.

    Source strips on the rail net run to the rail. Every other net gets a
    Metal2 line over its strips, at the fraction of the finger width given in
    lines (the drain at the middle unless told).
    """

    def __init__(self, drawing, name, nets, x, rail, up, lines=None):
        self.drawing = drawing
        self.name = name
        self.names = {name}
        self.nets = nets
        self.x = x
        self.rail = rail
        self.gates_up = up
        self.fingers = int(nets["ng"])
        self.w = micron(nets["w"]) / self.fingers
        self.cell = drawing.pcell(nets["type"], {"w": nets["w"], "l": nets["l"], "ng": nets["ng"]})
        dbu = drawing.layout.dbu
        self.active_width = self.cell.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
        self.strips = sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                              for s in self.cell.shapes(drawing.layer("Metal1.drawing")).each()})
        self.polys = sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                             for s in self.cell.shapes(drawing.layer("GatPoly.drawing")).each()})
        if len(self.strips) != self.fingers + 1 or len(self.polys) != self.fingers:
            raise RuntimeError(f"{name}: PCell has {len(self.strips)} strips and {len(self.polys)} gates")
        self.lines = dict(lines or {nets["d"]: 0.5})
        if nets["d"] == rail or nets["d"] not in self.lines:
            raise ValueError(f"{name}: the drain needs a line of its own, off the rail")
        if nets["s"] != rail and nets["s"] not in self.lines:
            raise ValueError(f"{name}: the source is neither on the rail nor on a line")
        self.base = 0.0

    def away(self):
        return 1 if self.gates_up else -1

    def bar_y(self):
        return self.base + self.away() * (self.w + PAD_LIFT + POLY_ENC + CONT / 2)

    def pins(self):
        middle = self.x + self.active_width / 2
        return [(self.nets["g"], middle - LINE / 2, middle + LINE / 2, self.bar_y())]

    def down_pin(self):
        return None

    def strips_of(self, net):
        own = self.strips[0::2] if net == self.nets["s"] else self.strips[1::2]
        return [self.x + (left + right) / 2 for left, right in own]

    def line_extent(self, net):
        xs = self.strips_of(net)
        grow = max(0.2, (MIN_TRACK - (max(xs) - min(xs))) / 2)
        return min(xs) - grow, max(xs) + grow

    def landings(self):
        """Metal2 lines as (net, metal, x0, x1, y), x0 to x1 being where a Via2 can sit."""
        found = []
        for net, fraction in self.lines.items():
            lo, hi = self.line_extent(net)
            found.append((net, 2, lo + 0.15, hi - 0.15, self.base + self.away() * fraction * self.w))
        return found

    def place(self, base, depth):
        """Draws the array with its rail-side edge at base; rail strips run depth beyond it."""
        self.base = base
        drawing = self.drawing
        away = self.away()
        drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(0, not self.gates_up, self.x, base)))
        if self.nets["s"] == self.rail:
            for left, right in self.strips[0::2]:
                drawing.rect("Metal1.drawing", box(self.x + left, base + away * 0.3, self.x + right,
                                                   base - away * depth), self.rail)
        for net, fraction in self.lines.items():
            y = base + away * fraction * self.w
            for middle in self.strips_of(net):
                drawing.rect("Metal1.drawing", box(middle - LINE / 2, y - 0.145, middle + LINE / 2, y + 0.145), net)
                drawing.via(net, middle, y, 1, 2)
            lo, hi = self.line_extent(net)
            drawing.rect("Metal2.drawing", box(lo, y - TRACK_WIDTH / 2, hi, y + TRACK_WIDTH / 2), net)

        edge = base + away * (self.w + PAD_LIFT)
        c0 = edge + away * POLY_ENC
        c1 = c0 + away * CONT
        for left, right in self.polys:
            middle = self.x + (left + right) / 2
            drawing.rect("GatPoly.drawing", box(self.x + left, base + away * self.w, self.x + right, edge))
            drawing.rect("GatPoly.drawing", box(middle - CONT / 2 - POLY_ENC, edge, middle + CONT / 2 + POLY_ENC,
                                                c1 + away * POLY_ENC))
            drawing.rect("Cont.drawing", box(middle - CONT / 2, c0, middle + CONT / 2, c1))
        y = (c0 + c1) / 2
        drawing.rect("Metal1.drawing", box(self.x - 0.1, y - 0.13, self.x + self.active_width + 0.1, y + 0.13),
                     self.nets["g"])


# ----------------------------------------------------------------------------
# Series stack
# ----------------------------------------------------------------------------

class Stack:
    """Two finger arrays in series side by side, the lower one with its source on the rail.

    The node between them runs on one Metal2 line across both arrays, below
    the upper device's drain line.
    """

    def __init__(self, drawing, lower, upper, netlist, x, rail, up, gap):
        below, above = netlist[lower], netlist[upper]
        self.middle = below["d"]
        if below["s"] != rail or above["s"] != self.middle or above["type"] != below["type"]:
            raise ValueError(f"{lower} and {upper} are not a series stack on {rail}")
        self.lower = Fingers(drawing, lower, below, x, rail, up, {self.middle: 0.3})
        self.upper = Fingers(drawing, upper, above, x + self.lower.active_width + gap, rail, up,
                             {self.middle: 0.3, above["d"]: 0.7})
        self.drawing = drawing
        self.name = f"{lower}+{upper}"
        self.names = {lower, upper}
        self.x = x
        self.w = max(self.lower.w, self.upper.w)
        self.active_width = self.upper.x + self.upper.active_width - x

    def pins(self):
        return self.lower.pins() + self.upper.pins()

    def down_pin(self):
        return None

    def landings(self):
        return [landing for landing in self.upper.landings() if landing[0] != self.middle]

    def place(self, base, depth):
        self.lower.place(base, depth)
        self.upper.place(base, depth)
        y = base + self.lower.away() * 0.3 * self.lower.w
        lo = self.lower.line_extent(self.middle)[0]
        hi = self.upper.line_extent(self.middle)[1]
        self.drawing.rect("Metal2.drawing", box(lo, y - TRACK_WIDTH / 2, hi, y + TRACK_WIDTH / 2), self.middle)


# ----------------------------------------------------------------------------
# Pairs and checks
# ----------------------------------------------------------------------------

def finger_width(drawing, nets):
    cell = drawing.pcell(nets["type"], {"w": nets["w"], "l": nets["l"], "ng": nets["ng"]})
    return cell.bbox_per_layer(drawing.layer("Activ.drawing")).width() * drawing.layout.dbu


def pair_width(drawing, nets):
    """Width of a pair with its dummies, as place_pair_common_centroid draws it."""
    fingers = int(nets["ng"])
    w = micron(nets["w"]) / fingers
    array = {"type": nets["type"], "w": f"{w * 2 * fingers:.3f}u", "l": nets["l"], "ng": str(2 * fingers)}
    dummy = {"type": nets["type"], "w": f"{w:.3f}u", "l": nets["l"], "ng": "1"}
    return finger_width(drawing, array) + 2 * finger_width(drawing, dummy) + 2 * 0.6


def check_input_devices(devices):
    """Refuses a device gated by inp or inn with a source or drain on a clock."""
    for name, nets in devices.items():
        if nets["g"] in ("inp", "inn") and {nets["d"], nets["s"]} & {"clk", "clkb"}:
            raise ValueError(f"{name}: gated by {nets['g']} with a source or drain on a clock")
