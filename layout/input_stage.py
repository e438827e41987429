# ============================================================================
# input_stage.py : device and via helpers for the input region
# ============================================================================

from lovaq_comparator import CONT, LINE, PAD_LIFT, POLY_ENC, TRACK_WIDTH, VIA, VIA_END, box, db, micron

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
    """A device of ng fingers in a row: gates strapped on a Metal1 bar on the channel side,
    strips on the rail net run to the rail, the other strips joined on a Metal2 line."""

    def __init__(self, drawing, name, nets, x, rail, up):
        self.drawing = drawing
        self.name = name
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
        if nets["s"] != rail or nets["d"] == rail:
            raise ValueError(f"{name}: a finger array needs its source alone on the rail")
        self.base = 0.0

    def away(self):
        return 1 if self.gates_up else -1

    def bar_y(self):
        return self.base + self.away() * (self.w + PAD_LIFT + POLY_ENC + CONT / 2)

    def line_y(self):
        return self.base + self.away() * self.w / 2

    def pins(self):
        middle = self.x + self.active_width / 2
        return [(self.nets["g"], middle - LINE / 2, middle + LINE / 2, self.bar_y())]

    def down_pin(self):
        return None

    def landings(self):
        """The drain line as (net, metal, x0, x1, y) where a Via2 can sit."""
        drains = self.strips[1::2]
        x0 = self.x + (drains[0][0] + drains[0][1]) / 2
        x1 = self.x + (drains[-1][0] + drains[-1][1]) / 2
        return [(self.nets["d"], 2, x0, x1, self.line_y())]

    def place(self, base, depth):
        """Draws the array with its rail-side edge at base; rail strips run depth beyond it."""
        self.base = base
        drawing = self.drawing
        away = self.away()
        drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(0, not self.gates_up, self.x, base)))
        rail = self.nets["s"]
        for left, right in self.strips[0::2]:
            drawing.rect("Metal1.drawing", box(self.x + left, base + away * 0.3, self.x + right, base - away * depth),
                         rail)
        drain = self.nets["d"]
        y = self.line_y()
        for left, right in self.strips[1::2]:
            middle = self.x + (left + right) / 2
            drawing.rect("Metal1.drawing", box(middle - LINE / 2, y - 0.145, middle + LINE / 2, y + 0.145), drain)
            drawing.via(drain, middle, y, 1, 2)
        (_, _, x0, x1, _), = self.landings()
        drawing.rect("Metal2.drawing", box(x0 - 0.2, y - TRACK_WIDTH / 2, x1 + 0.2, y + TRACK_WIDTH / 2), drain)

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
# Pairs and checks
# ----------------------------------------------------------------------------

def finger_width(drawing, nets):
    cell = drawing.pcell(nets["type"], {"w": nets["w"], "l": nets["l"], "ng": nets["ng"]})
    return cell.bbox_per_layer(drawing.layer("Activ.drawing")).width() * drawing.layout.dbu


def pair_width(drawing, nets):
    """Width of a common-centroid pair with its dummies, as place_pair_common_centroid draws it."""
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
