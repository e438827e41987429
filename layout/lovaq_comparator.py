# ============================================================================
# lovaq_comparator.py : layout of the comparator slice
# ============================================================================
# $PYTHON_EXE layout/lovaq_comparator.py OUT.gds, or
# klayout -zz -r layout/lovaq_comparator.py -rd out=OUT.gds

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import klayout.db as db  # noqa: E402

import kit  # noqa: E402

NETLIST = os.path.join(HERE, "..", "spice", "lovaq_comparator.spice")
CELL = "lovaq_comparator"

# ----------------------------------------------------------------------------
# Slice frame (um)
# ----------------------------------------------------------------------------

SLICE_WIDTH = 30.0
RAIL        = 0.8      # Metal1 rail over its tie strip
RAIL_GAP    = 0.85     # rail edge to the row's active edge
TRACK_PITCH = 0.75
CLOCK_GAP   = 0.5      # added between a clock track and its neighbours
CLOCK_NETS  = ("clk", "clkb")
TWIST       = 0.4      # centre line to the vias where a twisted pair swaps tracks
TRACK_WIDTH = 0.22
TRACK_GAP   = 0.6      # between two tracks' pin spans on one line
MIN_TRACK   = 0.7      # shortest Metal2 track, for M2.d (0.144 um2)
CHANNEL_GAP = 0.9      # tallest device edge to the first or last track
VSS_STRAP   = (0.4, 1.2)

# ----------------------------------------------------------------------------
# Construction values (kit rule in brackets)
# ----------------------------------------------------------------------------

GRID     = 0.005
CONT     = 0.16
VIA      = 0.19
VIA_END  = 0.05        # Via1 and Via2 end enclosure (V1.c1, Vn.c1)
LINE     = 0.21        # Metal1 that holds a Via1
M1_SPACE = 0.18        # (M1.b)
POLY_ENC = 0.07        # (Cnt.d)
PAD_LIFT = 0.16        # gate pad above the active edge (Gat.d, Cnt.e)
JUMPER   = (-0.45, -0.24)

# ----------------------------------------------------------------------------
# Placement of the back end
# ----------------------------------------------------------------------------
# One line per mirrored pair: the first device is placed at x (left edge of
# its active area) in the left half, its partner at the mirror image about
# the slice's centre line. Orientation m90 swaps the source and drain sides.
# up names the strip ('d' or 's') that goes into the routing channel; the
# other strip goes to the rail or to a jumper on the rail side.

DEVICES = [
    # name    partner  type    w       l        ng  row   x      orient  up
    ("XMN28", "XMN30", "nmos", "0.3u", "0.13u", 1, "n1",  1.6,  "r0",   ""),
    ("XMN27", "XMN29", "nmos", "0.3u", "0.13u", 1, "n1",  3.0,  "r0",   "d"),
    ("XMN23", "XMN24", "nmos", "4u",   "0.2u",  1, "n1",  4.8,  "r0",   "d"),
    ("XMN21", "XMN22", "nmos", "3u",   "0.26u", 1, "n1",  6.3,  "r0",   "d"),
    ("XMN25", "XMN26", "nmos", "8u",   "0.2u",  1, "n1",  7.9,  "m90",  ""),
    ("XMP25", "XMP26", "pmos", "0.5u", "0.13u", 1, "p1",  9.9,  "r0",   "d"),
    ("XMP23", "XMP24", "pmos", "0.5u", "0.13u", 1, "p1", 11.3,  "r0",   "d"),
    ("XMP21", "XMP22", "pmos", "2u",   "0.13u", 1, "p1", 12.7,  "r0",   "d"),
    ("XMN31", "XMN32", "nmos", "0.4u", "0.13u", 1, "n2",  1.6,  "r0",   "d"),
    ("XMN33", "XMN34", "nmos", "1.2u", "0.13u", 1, "n2",  3.0,  "r0",   "d"),
    ("XMN35", "XMN37", "nmos", "2u",   "0.13u", 1, "n2",  4.4,  "m90",  "d"),
    ("XMN36", "XMN38", "nmos", "2u",   "0.13u", 1, "n2",  5.8,  "m90",  ""),
    ("XMP27", "XMP28", "pmos", "0.6u", "0.13u", 1, "p2",  7.6,  "r0",   "d"),
    ("XMP29", "XMP30", "pmos", "1.8u", "0.13u", 1, "p2",  9.0,  "r0",   "d"),
    ("XMP31", "XMP33", "pmos", "1.5u", "0.13u", 1, "p2", 10.6,  "r0",   "d"),
    ("XMP32", "XMP34", "pmos", "1.5u", "0.13u", 1, "p2", 12.2,  "m90",  "d"),
]

# Rows from bottom to top, each with the side its gates face
ROWS = {
    "n1": {"type": "nmos", "rail": "vss", "gates_up": True},
    "p1": {"type": "pmos", "rail": "vdd", "gates_up": False},
    "p2": {"type": "pmos", "rail": "vdd", "gates_up": True},
    "n2": {"type": "nmos", "rail": "vss", "gates_up": False},
}

# The gate drop of a device that takes its drain up steps away from the
# drain drop, which would otherwise run next to it across the whole channel.
GATE_JOG = 0.4

# Series nodes joined on Metal1 on the rail side of a row
JUMPERS = {"n1": ["xn", "xp", "ep", "en"], "n2": ["nq", "nqb"]}

# Nets that leave channel 1 downwards on Metal3 for the preamplifiers, in mirrored pairs
INPUT_STUBS = ["fp1", "fn1", "rp1", "rn1", "rp", "rn"]

# Mirrored nets of the back end, on one track a pair where their spans allow
BACK_MATCHED = [("xn", "xp"), ("bn1", "bp1"), ("bn2", "bp2"), ("ep", "en"), ("nq", "nqb")]

# Latch outputs in channel 1 and SR outputs in channel 2, which cross and swap tracks at the centre line
TWISTED = [("outn", "outp")]
TWISTED_2 = [("q", "qb")]

# Nets carried on Metal3 from channel 1 to channel 2, at these columns
CROSSINGS = {"outn": 14.0, "outp": 16.0}

# Full-width Metal2 lines of channel 1 that abut from slice to slice
THROUGH_LINES = ["clk"]

# Internal nets labelled for the kit's LVS
NAMED_NETS = ["nand1", "nand2", "nor1", "nor2"]

METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3"}
CUTS = {1: "Via1", 2: "Via2"}


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def micron(text):
    if not text.endswith("u"):
        raise ValueError(f"size {text} is not in um")
    return float(text[:-1])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path=NETLIST):
    """Instance name to terminals, type and sizes, from the slice's subcircuit."""
    devices = {}
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("XM"):
                continue
            params = dict(field.split("=") for field in fields[6:] if "=" in field)
            devices[fields[0]] = {
                "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
                "type": kinds[fields[5]], "w": params["w"], "l": params["l"], "ng": params.get("ng", "1"),
            }
    return devices


# ----------------------------------------------------------------------------
# Drawing context and routing helpers
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        kit.load_pcells()
        self.layers = kit.layer_map()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.pcells = {}
        self.wiring = {}

    def layer(self, name):
        number, datatype = self.layers[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, shape, net=None):
        self.top.shapes(self.layer(name)).insert(shape)
        if net and name.startswith("Metal"):
            self.wiring.setdefault((name, net), db.Region()).insert(
                shape.to_itype(self.layout.dbu))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {kind} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def wire(self, net, metal, points, width):
        """Manhattan wire on Metal1, 2 or 3 through points (um)."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{net}: wire segment on Metal{metal} is not Manhattan")
            self.rect(f"{METALS[metal]}.drawing", box(min(x0, x1) - half, min(y0, y1) - half,
                                                      max(x0, x1) + half, max(y0, y1) + half), net)

    def via(self, net, x, y, low, high, pad=0.0):
        """Via stack between Metal<low> and Metal<high> at (x, y), with square pads if pad is given."""
        half = VIA / 2
        for level in range(low, high):
            self.rect(f"{CUTS[level]}.drawing", box(x - half, y - half, x + half, y + half))
        if pad:
            for level in range(low, high + 1):
                self.rect(f"{METALS[level]}.drawing", box(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2), net)

    def label(self, metal, text, shape):
        """Pin shape and label on the pin purpose (Magic's port) and the text purpose (kit LVS)."""
        self.rect(f"{metal}.pin", shape)
        centre = shape.center()
        for purpose in ("pin", "text"):
            self.top.shapes(self.layer(f"{metal}.{purpose}")).insert(db.DText(text, centre.x, centre.y))

    def name_net(self, net, metal="Metal2"):
        """Text label, no pin, on the first drawn piece of an internal net."""
        pieces = self.wiring.get((f"{metal}.drawing", net))
        if pieces is None or pieces.is_empty():
            raise RuntimeError(f"{net}: nothing drawn on {metal} to label")
        centre = next(iter(pieces.each())).bbox().to_dtype(self.layout.dbu).center()
        self.top.shapes(self.layer(f"{metal}.text")).insert(db.DText(net, centre.x, centre.y))

    def shorts(self):
        """Pairs of nets whose own wiring touches on one metal."""
        found = []
        keys = sorted(self.wiring)
        for index, (metal, net) in enumerate(keys):
            for other_metal, other in keys[index + 1:]:
                if other_metal == metal and not self.wiring[(metal, net)].interacting(
                        self.wiring[(metal, other)]).is_empty():
                    found.append((metal, net, other))
        return found


# ----------------------------------------------------------------------------
# Single-finger devices
# ----------------------------------------------------------------------------

class Device:
    """A PCell transistor whose gate contact and terminal wires are drawn in its own frame.

    Local x runs across the device from its source strip, local y away from
    the row's rail, with the active area from 0 to w.
    """

    def __init__(self, drawing, name, nets, x, orient, up, row, gates_up=None):
        if nets["ng"] != "1":
            raise ValueError(f"{name}: only single-finger devices are placed by Device")
        self.drawing = drawing
        self.name = name
        self.nets = nets
        self.w = micron(nets["w"])
        self.x = x
        self.orient = orient
        self.up = up
        self.row = row
        self.cell = drawing.pcell(nets["type"], {"w": nets["w"], "l": nets["l"], "ng": "1"})
        dbu = drawing.layout.dbu
        strips = sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                         for s in self.cell.shapes(drawing.layer("Metal1.drawing")).each()})
        poly = next(iter(self.cell.shapes(drawing.layer("GatPoly.drawing")).each())).bbox()
        self.active_width = self.cell.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
        self.finger = (poly.left * dbu, poly.right * dbu)
        self.strip = {"s": strips[0], "d": strips[-1]}
        self.gate_end = self.w + PAD_LIFT + POLY_ENC - VIA_END
        self.gates_up = ROWS[row]["gates_up"] if gates_up is None else gates_up
        self.jog = GATE_JOG if up == "d" else 0.0
        self.frame(0.0, self.gates_up)

    def frame(self, base, gates_up):
        """Puts the active edge that faces the rail at y = base."""
        mirrored = self.orient == "m90"
        rotation = 2 if mirrored else 0
        flip = mirrored == gates_up
        dx = self.x + self.active_width if mirrored else self.x
        self.trans = db.DTrans(rotation, flip, dx, base)

    def place(self, base):
        self.frame(base, self.gates_up)
        self.drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def to_global(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def local_rect(self, name, x0, y0, x1, y1, net=None):
        a = self.to_global(x0, y0)
        b = self.to_global(x1, y1)
        self.drawing.rect(name, box(a[0], a[1], b[0], b[1]), net)

    def centre(self, terminal):
        left, right = self.strip[terminal]
        return (left + right) / 2

    def gate_column(self):
        """Local x range of the gate's Metal1, beside the strip that goes up."""
        if self.up == "s":
            left = self.centre("s") + LINE / 2 + M1_SPACE
            return left, left + LINE
        right = self.centre("d") - LINE / 2 - M1_SPACE
        return right - LINE, right

    def draw_gate_contact(self):
        w = self.w
        g0, g1 = self.gate_column()
        middle = (g0 + g1) / 2
        self.local_rect("Cont.drawing", middle - CONT / 2, w + PAD_LIFT + POLY_ENC,
                        middle + CONT / 2, w + PAD_LIFT + POLY_ENC + CONT)
        pad0 = min(middle - CONT / 2 - POLY_ENC - 0.005, self.finger[0])
        pad1 = max(middle + CONT / 2 + POLY_ENC + 0.005, self.finger[1])
        self.local_rect("GatPoly.drawing", pad0, w + PAD_LIFT, pad1, w + PAD_LIFT + CONT + 2 * POLY_ENC)
        if self.jog:
            self.local_rect("Metal1.drawing", g0 - self.jog, self.gate_end, g1, self.gate_end + 0.26, self.nets["g"])

    def pins(self):
        """Channel pins as (net, x0, x1, y where the Metal1 drop starts), in slice coordinates."""
        g0, g1 = self.gate_column()
        local = [(self.nets["g"], g0 - self.jog, g1 - self.jog, self.gate_end)]
        if self.up:
            middle = self.centre(self.up)
            local.append((self.nets[self.up], middle - LINE / 2, middle + LINE / 2, self.w - 0.3))
        pins = []
        for net, x0, x1, y in local:
            a = self.to_global(x0, y)
            b = self.to_global(x1, y)
            pins.append((net, min(a[0], b[0]), max(a[0], b[0]), a[1]))
        return pins

    def down_pin(self):
        """The strip that is neither taken up nor on a rail, as a pin on the rail side, or None."""
        terminal = {"d": "s", "s": "d"}.get(self.up)
        if terminal is None:
            return None
        middle = self.centre(terminal)
        a = self.to_global(middle - LINE / 2, 0.3)
        b = self.to_global(middle + LINE / 2, 0.3)
        return (self.nets[terminal], min(a[0], b[0]), max(a[0], b[0]), a[1])

    def rail_side(self, terminal, depth):
        """Strip continued on Metal1 past the rail-side edge, to local y = depth."""
        left, right = self.strip[terminal]
        self.local_rect("Metal1.drawing", left, depth, right, 0.3, self.nets[terminal])

    def rail_x(self, terminal):
        return self.to_global(self.centre(terminal), 0.0)[0]


# ----------------------------------------------------------------------------
# Common-centroid pair
# ----------------------------------------------------------------------------
# Line heights over the array, from its far edge (um)
PAIR_SOURCE = 0.45     # common source, nearest the channel
PAIR_HIGH   = 1.05     # drain line next to the source line
PAIR_LOW    = 1.65     # drain line nearer the gates
PAIR_SWAP   = 0.5      # centre line to the Via2 of the drain that crosses on Metal3
PAIR_EXIT   = 0.6      # array edge to the inner end of a drain's exit piece
DUMMY_SPACE = 0.6      # dummy to array


def centroid_order(fingers):
    """Device of every finger of the array, 'a' or 'b', in the order A..A B..B B..B A..A."""
    quarter = fingers // 2
    return ["a"] * quarter + ["b"] * fingers + ["a"] * quarter


def place_pair_common_centroid(drawing, nets_a, nets_b, x, base, dummy_net, gates_up=True, reach_out=0.0):
    """Finger array of a matched pair in the order A A B B B B A A, with one shorted dummy
    at each end.

    The strips run S dA S dB S dB S dA S, so each drain strip is shared by two
    fingers of its own device and both devices have their centroid on the
    array's centre. The source line lies nearest the far edge, the two drain
    lines below it change heights at the centre, and each drain leaves the
    array on the upper height, A to the left and B to the right. The dummies
    are separate diffusions of one finger whose gate, source and drain are
    joined to dummy_net (a rail, never a clock). Returns net to the via
    points, the source line and each drain's exit piece as (x0, x1, y), and
    the gate centres of the array from left to right with the y of the gate
    bars.
    """
    fingers = int(nets_a["ng"])
    if fingers % 4 or nets_b["ng"] != nets_a["ng"]:
        raise ValueError("a common-centroid pair needs the same number of fingers a side, a multiple of four")
    if nets_a["s"] != nets_b["s"] or nets_a["w"] != nets_b["w"] or nets_a["l"] != nets_b["l"]:
        raise ValueError("not a matched pair with a common source")
    w = micron(nets_a["w"]) / fingers
    array = drawing.pcell(nets_a["type"], {"w": f"{w * 2 * fingers:.3f}u", "l": nets_a["l"],
                                           "ng": str(2 * fingers)})
    dummy = drawing.pcell(nets_a["type"], {"w": f"{w:.3f}u", "l": nets_a["l"], "ng": "1"})
    dbu = drawing.layout.dbu

    def strips_of(cell):
        return sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                       for s in cell.shapes(drawing.layer("Metal1.drawing")).each()})

    # the pMOS PCell draws some shapes twice, hence the sets
    def poly_of(cell):
        return sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                       for s in cell.shapes(drawing.layer("GatPoly.drawing")).each()})

    # array between the two dummies
    dummy_width = dummy.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
    array_width = array.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
    array_x = x + dummy_width + DUMMY_SPACE
    array_end = array_x + array_width
    centre = array_x + array_width / 2
    dummy_xs = (x, array_end + DUMMY_SPACE)
    away = 1 if gates_up else -1
    drawing.top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(0, not gates_up, array_x, base)))
    for left in dummy_xs:
        drawing.top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(0, not gates_up, left, base)))
    if nets_a["type"] == "pmos":
        right_end = dummy_xs[1] + dummy_width
        drawing.rect("NWell.drawing", box(x - 0.31, base - away * 0.31, right_end + 0.31, base + away * (w + 0.31)))
        drawing.rect("pSD.drawing", box(x - 0.18, base - away * 0.3, right_end + 0.18, base + away * (w + 0.3)))

    # even strips are the common source, an odd strip the drain of both its fingers
    order = centroid_order(fingers)
    nets = {"a": nets_a, "b": nets_b}
    source, drain_a, drain_b = nets_a["s"], nets_a["d"], nets_b["d"]
    strips = strips_of(array)
    strip_nets = [source if index % 2 == 0 else nets[order[index]]["d"] for index in range(len(strips))]
    high = base + away * (w - PAIR_HIGH)
    low = base + away * (w - PAIR_LOW)
    source_y = base + away * (w - PAIR_SOURCE)
    reach = {}
    for (left, right), net in zip(strips, strip_nets):
        middle = array_x + (left + right) / 2
        if net == source:
            y = source_y
        else:
            y = high if (net == drain_a) == (middle < centre) else low
        drawing.rect("Metal1.drawing", box(middle - LINE / 2, y - 0.145, middle + LINE / 2, y + 0.145), net)
        drawing.via(net, middle, y, 1, 2)
        reach.setdefault(net, []).append((middle, y))

    # source line over the array
    half = TRACK_WIDTH / 2
    xs = [p[0] for p in reach[source]]
    lines = {source: (min(xs) - 0.2, max(xs) + 0.2, source_y)}
    drawing.rect("Metal2.drawing", box(min(xs) - 0.2, source_y - half, max(xs) + 0.2, source_y + half), source)

    # B rises from the lower to the upper line on a Metal2 step at the
    # centre, and A falls on a Metal3 bridge over it. The bridge on A gave
    # the smaller extracted offset of the two ways round, in both pairs.
    inner = (min(xs) - 0.2, max(xs) + 0.2)
    outer = (array_x - reach_out, array_end + reach_out)
    swap = PAIR_SWAP
    pad = VIA / 2 + VIA_END
    drawing.rect("Metal2.drawing", box(outer[0], high - half, centre - swap + pad, high + half), drain_a)
    drawing.rect("Metal2.drawing", box(centre + swap - pad, low - half, inner[1], low + half), drain_a)
    drawing.via(drain_a, centre - swap, high, 2, 3)
    drawing.via(drain_a, centre + swap, low, 2, 3)
    drawing.wire(drain_a, 3, [(centre - swap, high), (centre + swap, high), (centre + swap, low)], 2 * pad)
    drawing.rect("Metal2.drawing", box(inner[0], low - half, centre + half, low + half), drain_b)
    drawing.rect("Metal2.drawing", box(centre - half, low, centre + half, high), drain_b)
    drawing.rect("Metal2.drawing", box(centre - half, high - half, outer[1], high + half), drain_b)
    lines[drain_a] = (outer[0], array_x - PAIR_EXIT, high)
    lines[drain_b] = (array_end + PAIR_EXIT, outer[1], high)

    # every gate contacted beyond the near edge, one bar a device and half
    gates = []
    bars = {}
    edge = base - away * PAD_LIFT
    c0 = edge - away * POLY_ENC
    c1 = c0 - away * CONT
    bar_y = (c0 + c1) / 2
    for index, (left, right) in enumerate(poly_of(array)):
        middle = array_x + (left + right) / 2
        net = nets[order[index]]["g"]
        drawing.rect("GatPoly.drawing", box(middle - CONT / 2 - POLY_ENC, edge, middle + CONT / 2 + POLY_ENC,
                                            c1 - away * POLY_ENC))
        drawing.rect("GatPoly.drawing", box(array_x + left, base, array_x + right, edge))
        drawing.rect("Cont.drawing", box(middle - CONT / 2, c0, middle + CONT / 2, c1))
        drawing.rect("Metal1.drawing", box(middle - 0.13, c0 + away * VIA_END, middle + 0.13, c1 - away * VIA_END), net)
        reach.setdefault(net, []).append((middle, bar_y))
        gates.append(middle)
        bars.setdefault((order[index], middle < centre), []).append(middle)
    for (device, _), points in bars.items():
        drawing.wire(nets[device]["g"], 1, [(min(points), bar_y), (max(points), bar_y)], 0.26)

    # dummies: gate, source and drain on one Metal1 plate beyond the far edge
    far = base + away * (w + PAD_LIFT)
    gate = poly_of(dummy)[0]
    dummy_strips = strips_of(dummy)
    for left in dummy_xs:
        for s0, s1 in dummy_strips:
            drawing.rect("Metal1.drawing", box(left + s0, base + away * (w - 0.3), left + s1, far + away * 0.44),
                         dummy_net)
        drawing.rect("Metal1.drawing", box(left + dummy_strips[0][0], far + away * 0.02,
                                           left + dummy_strips[-1][1], far + away * 0.44), dummy_net)
        middle = left + (gate[0] + gate[1]) / 2
        drawing.rect("GatPoly.drawing", box(middle - 0.15, far, middle + 0.15, far + away * 0.3))
        drawing.rect("GatPoly.drawing", box(left + gate[0], base + away * w, left + gate[1], far))
        drawing.rect("Cont.drawing", box(middle - CONT / 2, far + away * POLY_ENC,
                                         middle + CONT / 2, far + away * (POLY_ENC + CONT)))
        reach.setdefault(dummy_net, []).append((middle, far + away * 0.23))
    return reach, lines, (gates, bar_y)


# ----------------------------------------------------------------------------
# Channel router
# ----------------------------------------------------------------------------

def assign_tracks(pins, landings, through, matched=()):
    """Left-edge track assignment with vertical constraints.

    pins are (net, x0, x1, y, side) with side 'low' or 'high', landings map a
    net to its Metal3 columns, and through nets span the slice. The two nets
    of a matched pair are then put on one track where the constraints allow.
    Returns the track index of each net, counted from the low side, and its span.
    """
    spans = {}
    for net, x0, x1, _, _ in pins:
        lo, hi = spans.get(net, (x0, x1))
        spans[net] = (min(lo, x0), max(hi, x1))
    for net, columns in landings.items():
        for column in columns:
            lo, hi = spans.get(net, (column, column))
            spans[net] = (min(lo, column - TRACK_WIDTH / 2), max(hi, column + TRACK_WIDTH / 2))
    for net, (lo, hi) in spans.items():
        if hi - lo < MIN_TRACK:
            middle = (lo + hi) / 2
            spans[net] = (middle - MIN_TRACK / 2, middle + MIN_TRACK / 2)
    for net in through:
        spans[net] = (0.0, SLICE_WIDTH)

    # a drop from below must end under a drop from above in the same column
    below = {net: set() for net in spans}
    for low in (p for p in pins if p[4] == "low"):
        for high in (p for p in pins if p[4] == "high"):
            if low[0] != high[0] and low[1] < high[2] + M1_SPACE and high[1] < low[2] + M1_SPACE:
                below[high[0]].add(low[0])

    tracks = {}
    index = 0
    while len(tracks) < len(spans):
        ready = sorted((spans[net][0], net) for net in spans
                       if net not in tracks and below[net] <= set(tracks))
        if not ready:
            raise RuntimeError(f"cyclic vertical constraints among {sorted(set(spans) - set(tracks))}")
        end = None
        for start, net in ready:
            if end is None or start > end + TRACK_GAP:
                tracks[net] = index
                end = spans[net][1]
        index += 1

    def fits(pair, track, placed):
        return all(lower in pair or placed[lower] < track for net in pair for lower in below[net]) and all(
            upper in pair or placed[upper] > track for upper in spans for net in pair if net in below[upper]) and all(
            other in pair or placed[other] != track or spans[other][1] + TRACK_GAP < spans[net][0]
            or spans[net][1] + TRACK_GAP < spans[other][0] for other in placed for net in pair)

    # a matched pair takes a track of its own when it shares none
    for pair in matched:
        if not set(pair) <= set(tracks) or tracks[pair[0]] == tracks[pair[1]]:
            continue
        a, b = (spans[net] for net in pair)
        if not (a[1] + TRACK_GAP < b[0] or b[1] + TRACK_GAP < a[0]):
            continue
        nearest = sorted(set(tracks.values()), key=lambda t: min(abs(t - tracks[net]) for net in pair))
        chosen = next((t for t in nearest if fits(pair, t, tracks)), None)
        if chosen is None:
            for gap in sorted(range(max(tracks.values()) + 2), key=lambda t: min(abs(t - tracks[net]) for net in pair)):
                shifted = {net: track + (track >= gap) for net, track in tracks.items()}
                if fits(pair, gap, shifted):
                    tracks, chosen = shifted, gap
                    break
        if chosen is not None:
            for net in pair:
                tracks[net] = chosen
    return tracks, spans


class Channel:
    """Metal2 tracks between two rows, reached by Metal1 drops and Metal3 columns."""

    def __init__(self, pins, landings, through=(), matched=(), twisted=(), pitch=TRACK_PITCH):
        self.landings = landings
        self.through = list(through)
        self.tracks, self.spans = assign_tracks(pins, landings, self.through, matched)
        # tracks emptied by matching are closed up
        used = sorted(set(self.tracks.values()))
        self.tracks = {net: used.index(track) for net, track in self.tracks.items()}

        # a clock track keeps a wider gap to its neighbours
        clocked = [any(net in CLOCK_NETS for net, t in self.tracks.items() if t == track)
                   for track in range(len(used))]
        self.offsets = [0.0]
        for track in range(1, len(used)):
            gap = CLOCK_GAP if clocked[track] != clocked[track - 1] else 0.0
            self.offsets.append(self.offsets[-1] + pitch + gap)
        self.height = self.offsets[-1]
        self.y0 = None

        # the two nets of a twisted pair swap tracks at the centre line
        self.partner = {}
        for a, b in twisted:
            self.partner[a], self.partner[b] = b, a

    def y(self, net, x=None):
        if net in self.partner and x is not None and x > SLICE_WIDTH / 2:
            net = self.partner[net]
        return self.y0 + self.offsets[self.tracks[net]]

    def draw(self, drawing, pins):
        middle = SLICE_WIDTH / 2
        end = VIA / 2 + VIA_END
        for net in self.tracks:
            lo, hi = (0.0, SLICE_WIDTH) if net in self.through else (self.spans[net][0] - 0.06,
                                                                       self.spans[net][1] + 0.06)
            lo, hi = math.floor(lo / GRID + 1e-6) * GRID, math.ceil(hi / GRID - 1e-6) * GRID
            pieces = [(lo, hi)]
            if net in self.partner:
                pieces = [(lo, middle - TWIST + end), (middle + TWIST - end, hi)]
            for x0, x1 in pieces:
                y = self.y(net, (x0 + x1) / 2)
                drawing.rect("Metal2.drawing", box(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2), net)
        for net, x0, x1, y, side in pins:
            reach = VIA / 2 + VIA_END if side == "low" else -VIA / 2 - VIA_END
            track_y = self.y(net, (x0 + x1) / 2)
            drawing.rect("Metal1.drawing", box(x0, y, x1, track_y + reach), net)
            drawing.via(net, (x0 + x1) / 2, track_y, 1, 2)
        for net, columns in self.landings.items():
            for column in columns:
                drawing.via(net, column, self.y(net, column), 2, 3)

        # crossovers, the net that rises to the right on Metal3, the other on Metal1
        for net in sorted(self.partner):
            left_y, right_y = self.y(net, 0.0), self.y(net, SLICE_WIDTH)
            if right_y < left_y:
                continue
            other = self.partner[net]
            left, right = middle - TWIST, middle + TWIST
            drawing.via(net, left, left_y, 2, 3)
            drawing.via(net, right, right_y, 2, 3)
            drawing.wire(net, 3, [(left, left_y), (left, right_y), (right, right_y)], 2 * end)
            drawing.via(other, left, right_y, 1, 2)
            drawing.via(other, right, left_y, 1, 2)
            drawing.wire(other, 1, [(left, right_y), (right, right_y), (right, left_y)], 2 * end)


# ----------------------------------------------------------------------------
# Rails and ties
# ----------------------------------------------------------------------------

def draw_rail(drawing, y0, net, well, tie=0.4):
    """Metal1 rail across the slice over a tie strip: ptap outside the well, ntap inside."""
    # The tie's active area stops short of the sides, so that the implant
    # (ptap) or the well (ntap) encloses it in a lone slice too.
    y1 = y0 + RAIL
    middle = (y0 + y1) / 2
    rail = box(0.0, y0, SLICE_WIDTH, y1)
    drawing.rect("Metal1.drawing", rail, net)
    inset = 0.3 if well else 0.15
    drawing.rect("Activ.drawing", box(inset, middle - tie / 2, SLICE_WIDTH - inset, middle + tie / 2))
    if not well:
        drawing.rect("pSD.drawing", box(0.0, middle - 0.3, SLICE_WIDTH, middle + 0.3))
    pitch = CONT + 0.24
    count = int((SLICE_WIDTH - 2 * inset - 0.3 - CONT) / pitch) + 1
    start = (SLICE_WIDTH - (count - 1) * pitch) / 2
    for index in range(count):
        x = start + index * pitch
        drawing.rect("Cont.drawing", box(x - CONT / 2, middle - CONT / 2, x + CONT / 2, middle + CONT / 2))
    return rail


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

def make_devices(drawing, netlist):
    """Both halves of the placement table, checked against the netlist."""
    devices = {}
    for name, partner, kind, w, l, ng, row, x, orient, up in DEVICES:
        if ROWS[row]["type"] != kind:
            raise ValueError(f"{name} is a {kind}, not a device of row {row}")
        for instance in (name, partner):
            nets = netlist[instance]
            if (nets["type"], nets["w"], nets["l"], nets["ng"]) != (kind, w, l, str(ng)):
                raise ValueError(f"{instance} differs from the netlist: {nets}")
        first = Device(drawing, name, netlist[name], x, orient, up, row)
        mirror_x = SLICE_WIDTH - x - first.active_width
        second = Device(drawing, partner, netlist[partner], mirror_x, "r0" if orient == "m90" else "m90", up, row)
        devices[name] = first
        devices[partner] = second
    return devices


def channel_pins(rows, low_row, high_row):
    return [(net, x0, x1, y, side)
            for row, side in ((low_row, "low"), (high_row, "high"))
            for device in rows[row]
            for net, x0, x1, y in device.pins()]


def stub_columns(pins, taken):
    """Metal3 columns for the input nets, over their pins, mirrored pair by pair and clear of the other columns."""
    columns = {}
    for first, second in zip(INPUT_STUBS[0::2], INPUT_STUBS[1::2]):
        own = {net: sorted(round((p[1] + p[2]) / 2, 3) for p in pins if p[0] == net) for net in (first, second)}
        for candidate in own[first]:
            mirror = round(SLICE_WIDTH - candidate, 3)
            if mirror in own[second] and all(abs(x - other) > 1.0 for x in (candidate, mirror) for other in taken):
                columns[first], columns[second] = candidate, mirror
                taken += [candidate, mirror]
                break
        else:
            raise RuntimeError(f"no mirrored Metal3 columns for {first} and {second}")
    return columns


def draw_rail_side(drawing, rows):
    """Sources to the rail, series nodes joined by jumpers."""
    for row, members in rows.items():
        rail_net = ROWS[row]["rail"]
        ends = {}
        for device in members:
            for terminal in ("s", "d"):
                net = device.nets[terminal]
                if net == rail_net:
                    device.rail_side(terminal, -(RAIL_GAP + 0.1))
                elif net in JUMPERS.get(row, []):
                    device.rail_side(terminal, JUMPER[0])
                    ends.setdefault(net, []).append(device.rail_x(terminal))
        for net, xs in ends.items():
            if len(xs) < 2:
                raise RuntimeError(f"jumper {net} in row {row} has one end")
            y0 = members[0].to_global(0.0, JUMPER[0])[1]
            y1 = members[0].to_global(0.0, JUMPER[1])[1]
            drawing.rect("Metal1.drawing", box(min(xs) - 0.08, y0, max(xs) + 0.08, y1), net)


def build(out_path, netlist_path=NETLIST):
    """Draws the slice and returns its height."""
    import preamplifiers

    netlist = read_netlist(netlist_path)
    drawing = Drawing()
    devices = make_devices(drawing, netlist)
    rows = {row: [d for d in devices.values() if d.row == row] for row in ROWS}
    height = {row: max(d.w for d in members) for row, members in rows.items()}

    # every device of the netlist is placed exactly once
    region = preamplifiers.InputRegion(drawing, netlist)
    missing = set(netlist) - set(devices) - region.names
    twice = set(devices) & region.names
    if missing or twice:
        raise ValueError(f"devices not placed: {sorted(missing)}, placed twice: {sorted(twice)}")

    # columns and channels first, since their track counts set the rows' heights
    strap_x = (VSS_STRAP[0] + VSS_STRAP[1]) / 2
    stubs = stub_columns(channel_pins(rows, "n1", "p1"), [strap_x] + list(CROSSINGS.values()))
    clocks = region.plan(stubs, list(CROSSINGS.items()))
    landings_1 = {net: [column] for net, column in stubs.items()}
    for net, column in list(CROSSINGS.items()) + clocks:
        landings_1.setdefault(net, []).append(column)
    channel_1 = Channel(channel_pins(rows, "n1", "p1"), landings_1, THROUGH_LINES,
                        preamplifiers.MATCHED + BACK_MATCHED, TWISTED)
    channel_2 = Channel(channel_pins(rows, "p2", "n2"), {net: [column] for net, column in CROSSINGS.items()},
                        matched=BACK_MATCHED, twisted=TWISTED_2)

    # input region, then the back end's rows and rails from its vss rail up
    rails, input_high = region.draw()
    rail_a = rails["n:rail_C"]
    base = {"n1": rail_a.top + RAIL_GAP}
    channel_1.y0 = base["n1"] + height["n1"] + CHANNEL_GAP
    base["p1"] = channel_1.y0 + channel_1.height + CHANNEL_GAP + height["p1"]
    rail_b_y = base["p1"] + RAIL_GAP
    base["p2"] = rail_b_y + RAIL + RAIL_GAP
    channel_2.y0 = base["p2"] + height["p2"] + CHANNEL_GAP
    base["n2"] = channel_2.y0 + channel_2.height + CHANNEL_GAP + height["n2"]
    rail_c_y = base["n2"] + RAIL_GAP
    slice_height = rail_c_y + RAIL

    rail_b = draw_rail(drawing, rail_b_y, "vdd", well=True)
    rail_c = draw_rail(drawing, rail_c_y, "vss", well=False)
    drawing.rect("NWell.drawing", box(0.0, base["p1"] - height["p1"] - 0.6, SLICE_WIDTH,
                                      base["p2"] + height["p2"] + 0.6))

    for row, members in rows.items():
        for device in members:
            device.place(base[row])
            device.draw_gate_contact()

    # one implant over each pMOS row, since the PCells' own lie too close (pSD.b)
    for row in ("p1", "p2"):
        away = 1 if ROWS[row]["gates_up"] else -1
        left = min(d.x for d in rows[row]) - 0.18
        right = max(d.x + d.active_width for d in rows[row]) + 0.18
        drawing.rect("pSD.drawing", box(left, base[row] - away * 0.3, right, base[row] + away * (height[row] + 0.3)))

    draw_rail_side(drawing, rows)
    channel_1.draw(drawing, channel_pins(rows, "n1", "p1"))
    channel_2.draw(drawing, channel_pins(rows, "p2", "n2"))

    # Metal3 columns from the region's top into channel 1, and between the channels
    for net, column in list(stubs.items()) + clocks:
        drawing.wire(net, 3, [(column, input_high), (column, channel_1.y(net, column) + 0.04)], TRACK_WIDTH)
    for net, column in CROSSINGS.items():
        drawing.wire(net, 3, [(column, channel_1.y(net, column) - 0.04), (column, channel_2.y(net, column) + 0.04)],
                     TRACK_WIDTH)

    # vss rails joined at the left side, vdd rails at the right
    straps = [("vss", VSS_STRAP, [rails["n:rail_A"], rail_a, rail_c]),
              ("vdd", (SLICE_WIDTH - VSS_STRAP[1], SLICE_WIDTH - VSS_STRAP[0]),
               [rails["p:rail_C"], rails["p:rail_A"], rail_b])]
    # both straps run the full height, so that the two halves of the slice see alike
    every = [rail for _, _, strapped in straps for rail in strapped]
    low = min(rail.center().y for rail in every) - 0.3
    high = max(rail.center().y for rail in every) + 0.3
    for net, (left, right), strapped in straps:
        drawing.rect("Metal3.drawing", box(left, low, right, high), net)
        for rail in strapped:
            middle = rail.center().y
            drawing.rect("Metal2.drawing", box(left, middle - 0.3, right, middle + 0.3), net)
            for offset in (-0.25, 0.25):
                drawing.via(net, (left + right) / 2 + offset, middle, 1, 3)

    # The split stacks of the swing limits are symmetric, so the kit's LVS
    # pairs their middle nodes at random unless the nodes carry their names.
    for net in NAMED_NETS:
        drawing.name_net(net)

    # ports
    drawing.label("Metal1", "vss", rail_a)
    drawing.label("Metal1", "vdd", rail_b)
    drawing.label("Metal2", "inp", region.ports["inp"])
    drawing.label("Metal2", "inn", region.ports["inn"])
    drawing.label("Metal2", "clkb", region.ports["clkb"])
    for net in THROUGH_LINES:
        drawing.label("Metal2", net, box(0.0, channel_1.y(net) - TRACK_WIDTH / 2,
                                         SLICE_WIDTH, channel_1.y(net) + TRACK_WIDTH / 2))
    for net in ("q", "qb"):
        lo = channel_2.spans[net][0]
        hi = SLICE_WIDTH / 2 - TWIST
        y = channel_2.y(net, lo)
        drawing.label("Metal2", net, box(lo, y - TRACK_WIDTH / 2, hi, y + TRACK_WIDTH / 2))
    drawing.rect("prBoundary.drawing", box(0.0, 0.0, SLICE_WIDTH, slice_height))

    shorts = drawing.shorts()
    if shorts:
        raise RuntimeError(f"wires of different nets touch: {shorts}")
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    drawing.layout.write(out_path)
    return slice_height


def output_path():
    if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds"):
        return sys.argv[-1]
    if globals().get("out"):
        return globals()["out"]
    raise SystemExit("usage: lovaq_comparator.py OUT.gds")


if __name__ == "__main__":
    path = output_path()
    height = build(path)
    print(f"{CELL}: {SLICE_WIDTH:.1f} um x {height:.2f} um written to {path}")
