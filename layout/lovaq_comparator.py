# ============================================================================
# lovaq_comparator.py : layout of the comparator slice
# ============================================================================
# Run as `$PYTHON_EXE layout/lovaq_comparator.py OUT.gds` or
# `klayout -zz -r layout/lovaq_comparator.py -rd out=OUT.gds`.

import os
import re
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
EDGE        = 0.3      # keep-out from the abutting sides, half a spacing and more
RAIL        = 0.8      # Metal1 rail height
RAIL_GAP    = 0.85     # rail edge to the row's active edge
INPUT_SPACE = 20.0     # free height for the preamplifiers
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.22
CHANNEL_GAP = 0.9      # tallest device edge to the first or last track
MIN_TRACK   = 0.7      # shortest Metal2 track, for M2.d (0.144 um2)

# ----------------------------------------------------------------------------
# Rule values used in construction (kit deck names)
# ----------------------------------------------------------------------------

CONT       = 0.16
CONT_SPACE = 0.18
VIA        = 0.19
VIA_END    = 0.05      # V1.c1 and Vn.c1 on two opposite sides
LINE       = 0.21      # Metal1 line that holds a via
M1_SPACE   = 0.18
POLY_ENC   = 0.07
PAD_LIFT   = 0.16      # poly pad above active (Gat.d 0.07, Cnt.e 0.14 for its contact)
JUMPER     = (-0.45, -0.24)

# ----------------------------------------------------------------------------
# Devices of the back end
# ----------------------------------------------------------------------------
# x is the left edge of the active area, up names the strip ('d' or 's')
# that is taken into the routing channel, and mirror swaps source and drain
# sides. The right half is the mirror image of the left half about the
# slice's centre line.

BACK_END_LEFT = [
    # name    type    w      l       ng  row   x      mirror  up
    ("XMN28", "nmos", "0.3u", "0.13u", 1, "n1",  1.6,  False, ""),
    ("XMN27", "nmos", "0.3u", "0.13u", 1, "n1",  3.0,  False, "d"),
    ("XMN23", "nmos", "4u",   "0.2u",  1, "n1",  4.8,  False, "d"),
    ("XMN21", "nmos", "2u",   "0.26u", 1, "n1",  6.3,  False, "d"),
    ("XMN25", "nmos", "4u",   "0.2u",  1, "n1",  7.9,  True,  ""),
    ("XMP25", "pmos", "0.5u", "0.13u", 1, "p1",  9.9,  False, "d"),
    ("XMP23", "pmos", "0.5u", "0.13u", 1, "p1", 11.3,  False, "d"),
    ("XMP21", "pmos", "2u",   "0.13u", 1, "p1", 12.7,  False, "d"),
    ("XMN31", "nmos", "0.4u", "0.13u", 1, "n2",  1.6,  False, "d"),
    ("XMN33", "nmos", "1.2u", "0.13u", 1, "n2",  3.0,  False, "d"),
    ("XMN35", "nmos", "2u",   "0.13u", 1, "n2",  4.4,  True,  "d"),
    ("XMN36", "nmos", "2u",   "0.13u", 1, "n2",  5.8,  True,  ""),
    ("XMP27", "pmos", "0.6u", "0.13u", 1, "p2",  7.6,  False, "d"),
    ("XMP29", "pmos", "1.8u", "0.13u", 1, "p2",  9.0,  False, "d"),
    ("XMP31", "pmos", "1.5u", "0.13u", 1, "p2", 10.6,  False, "d"),
    ("XMP32", "pmos", "1.5u", "0.13u", 1, "p2", 12.2,  True,  "d"),
]

MIRROR_NAMES = {
    "XMN28": "XMN30", "XMN27": "XMN29", "XMN23": "XMN24", "XMN21": "XMN22",
    "XMN25": "XMN26", "XMP25": "XMP26", "XMP23": "XMP24", "XMP21": "XMP22",
    "XMN31": "XMN32", "XMN33": "XMN34", "XMN35": "XMN37", "XMN36": "XMN38",
    "XMP27": "XMP28", "XMP29": "XMP30", "XMP31": "XMP33", "XMP32": "XMP34",
}

# Rows from bottom to top: the channel side is the side the gates face
ROWS = {
    "n1": {"type": "nmos", "rail": "vss", "gates_up": True},
    "p1": {"type": "pmos", "rail": "vdd", "gates_up": False},
    "p2": {"type": "pmos", "rail": "vdd", "gates_up": True},
    "n2": {"type": "nmos", "rail": "vss", "gates_up": False},
}

# Nets joined on Metal1 on the rail side of a row
JUMPERS = {"n1": ["xn", "xp", "ep", "en"], "n2": ["nq", "nqb"]}

# Nets that leave channel 1 on Metal3 downwards for the preamplifiers
INPUT_STUBS = ["fp1", "rp1", "rp", "rn", "rn1", "fn1"]

# Nets carried on Metal3 from channel 1 to channel 2, with their columns
CROSSINGS = {"outn": 14.0, "outp": 16.0}

# Full-width lines of channel 1 that abut from slice to slice
THROUGH_LINES = ["clk", "clkb"]

VSS_STRAP = (0.4, 1.2)


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path=NETLIST):
    """Instance name to (d, g, s, b, type, w, l, ng) from the slice's subcircuit."""
    devices = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("XM"):
                continue
            params = dict(field.split("=") for field in fields[6:] if "=" in field)
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[fields[5]]
            devices[fields[0]] = {
                "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
                "type": kind, "w": params["w"], "l": params["l"], "ng": params.get("ng", "1"),
            }
    return devices


def micron(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise ValueError(f"size {text} is not in um")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Drawing context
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

    def layer(self, name):
        number, datatype = self.layers[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, shape):
        self.top.shapes(self.layer(name)).insert(shape)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {kind} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def label(self, metal, text, shape):
        """Pin shape and label on the pin purpose (Magic's port) and the text purpose (kit LVS)."""
        self.rect(f"{metal}.pin", shape)
        centre = shape.center()
        for purpose in ("pin", "text"):
            self.top.shapes(self.layer(f"{metal}.{purpose}")).insert(
                db.Text(text, db.Trans(centre.x, centre.y)))

    # ------------------------------------------------------------------------
    # Routing helpers
    # ------------------------------------------------------------------------

    def path(self, metal, points, width):
        """Manhattan wire through points (um) on one metal."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"wire segment on {metal} is not Manhattan")
            half = width / 2
            self.rect(f"{metal}.drawing", box(x0 - half, y0 - half, x1 + half, y1 + half))

    def via(self, x, y, low, high, pad=0.0):
        """Via stack from metal index low to high (1 to 3) centred at (x, y)."""
        names = {1: "Metal1", 2: "Metal2", 3: "Metal3"}
        cuts = {1: "Via1", 2: "Via2"}
        half = VIA / 2
        for level in range(low, high):
            self.rect(f"{cuts[level]}.drawing", box(x - half, y - half, x + half, y + half))
        if pad:
            for level in range(low, high + 1):
                self.rect(f"{names[level]}.drawing", box(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Device:
    """One ng=1 transistor with its gate contact and terminal wires drawn in its own frame."""

    def __init__(self, drawing, name, nets, x, mirror, up):
        self.drawing = drawing
        self.name = name
        self.nets = nets
        self.kind = nets["type"]
        self.w = micron(nets["w"])
        self.x = x
        self.mirror = mirror
        self.up = up
        if nets["ng"] != "1":
            raise ValueError(f"{name}: Device draws single-finger transistors only")
        self.cell = drawing.pcell(self.kind, {"w": nets["w"], "l": nets["l"], "ng": "1"})
        self._read_frame()

    def _read_frame(self):
        dbu = self.drawing.layout.dbu
        strips = set()
        for shape in self.cell.shapes(self.drawing.layer("Metal1.drawing")).each():
            b = shape.bbox()
            strips.add((b.left * dbu, b.right * dbu))
        strips = sorted(strips)
        poly = [s.bbox() for s in self.cell.shapes(self.drawing.layer("GatPoly.drawing")).each()]
        active = self.cell.bbox_per_layer(self.drawing.layer("Activ.drawing"))
        self.active_width = active.width() * dbu
        self.finger = (poly[0].left * dbu, poly[0].right * dbu)
        self.strip = {"s": strips[0], "d": strips[-1]}

    def place(self, base, gates_up):
        """Puts the active edge that faces the rail at y = base."""
        self.base = base
        self.gates_up = gates_up
        rotation, mirror_x = (0, False)
        dx = self.x
        if self.mirror:
            dx = self.x + self.active_width
        if self.mirror and gates_up:
            rotation, mirror_x = 2, True
        elif self.mirror and not gates_up:
            rotation, mirror_x = 2, False
        elif not gates_up:
            rotation, mirror_x = 0, True
        self.trans = db.DTrans(rotation, mirror_x, dx, base)
        self.drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    # frame helpers: local x across the device, local y away from the rail

    def to_global(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def local_rect(self, name, x0, y0, x1, y1):
        p0 = self.to_global(x0, y0)
        p1 = self.to_global(x1, y1)
        self.drawing.rect(name, box(p0[0], p0[1], p1[0], p1[1]))

    def centre(self, terminal):
        left, right = self.strip[terminal]
        return (left + right) / 2

    def gate_column(self):
        """Local x range of the gate's Metal1, beside the strip that leaves upwards."""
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
        self.gate_end = w + PAD_LIFT + POLY_ENC - VIA_END

    def pins(self):
        """Channel pins: (net, x0, x1, y where the wire starts), in slice coordinates."""
        result = []
        g0, g1 = self.gate_column()
        result.append((self.nets["g"], g0, g1, self.gate_end))
        if self.up:
            middle = self.centre(self.up)
            result.append((self.nets[self.up], middle - LINE / 2, middle + LINE / 2, self.w - 0.3))
        pins = []
        for net, x0, x1, y in result:
            a = self.to_global(x0, y)
            b = self.to_global(x1, y)
            pins.append((net, min(a[0], b[0]), max(a[0], b[0]), a[1]))
        return pins

    def rail_side(self, terminal, depth):
        """Strip continued on Metal1 from the active area to local y = depth (negative)."""
        left, right = self.strip[terminal]
        self.local_rect("Metal1.drawing", left, depth, right, 0.3)

    def rail_x(self, terminal):
        return self.to_global(self.centre(terminal), 0.0)[0]


def place_pair_common_centroid(drawing, nets_a, nets_b, x, base, dummy_net, gates_up=True):
    """ABBA finger array of a matched pair with one shorted dummy at each end.

    Each device keeps its netlist fingers (ng, even), and the pair shares its
    source. The dummies are separate diffusions of one finger whose gate,
    source and drain are joined to dummy_net (a rail, never a clock). Returns
    net to the via points drawn: Metal2 lines over the array for source and
    drains, Metal1 bars beyond the array for the gates and the dummies.
    """
    fingers = int(nets_a["ng"])
    if fingers % 2 or nets_b["ng"] != nets_a["ng"]:
        raise ValueError("a common-centroid pair needs the same even number of fingers a side")
    if nets_a["s"] != nets_b["s"] or nets_a["w"] != nets_b["w"] or nets_a["l"] != nets_b["l"]:
        raise ValueError("not a matched pair with a common source")
    finger_w = micron(nets_a["w"]) / fingers
    total = 2 * fingers
    params = {"w": f"{finger_w * total:.3f}u", "l": nets_a["l"], "ng": str(total)}
    array = drawing.pcell(nets_a["type"], params)
    dummy_params = {"w": f"{finger_w:.3f}u", "l": nets_a["l"], "ng": "1"}
    dummy = drawing.pcell(nets_a["type"], dummy_params)
    dbu = drawing.layout.dbu

    def strips_of(cell):
        found = set()
        for shape in cell.shapes(drawing.layer("Metal1.drawing")).each():
            b = shape.bbox()
            found.add((b.left * dbu, b.right * dbu))
        return sorted(found)

    def poly_of(cell):
        return sorted((s.bbox().left * dbu, s.bbox().right * dbu)
                      for s in cell.shapes(drawing.layer("GatPoly.drawing")).each())

    spacing = 0.6
    dummy_width = dummy.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
    array_x = x + dummy_width + spacing
    array_width = array.bbox_per_layer(drawing.layer("Activ.drawing")).width() * dbu
    y_flip = 1 if gates_up else -1
    trans = db.DTrans(0, not gates_up, array_x, base)
    drawing.top.insert(db.DCellInstArray(array.cell_index(), trans))
    for left in (x, array_x + array_width + spacing):
        drawing.top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(0, not gates_up, left, base)))

    if nets_a["type"] == "pmos":
        right_end = array_x + array_width + spacing + dummy_width
        drawing.rect("NWell.drawing", box(x - 0.31, base - y_flip * 0.31, right_end + 0.31,
                                          base + y_flip * (finger_w + 0.31)))
        drawing.rect("pSD.drawing", box(x - 0.18, base - y_flip * 0.3, right_end + 0.18,
                                        base + y_flip * (finger_w + 0.3)))

    # finger order A B B A ..., drains between A and B strips alternate
    pattern = []
    for index in range(fingers // 2):
        pattern += ["a", "b", "b", "a"]
    strips = strips_of(array)
    poly = poly_of(array)
    strip_net = []
    for index in range(len(strips)):
        left = pattern[index - 1] if index > 0 else None
        right = pattern[index] if index < len(pattern) else None
        if left == right or left is None or right is None:
            side = left or right
            strip_net.append(nets_a["d"] if side == "a" else nets_b["d"])
        else:
            strip_net.append(nets_a["s"])
    # strips between unlike fingers carry the source, the rest a drain
    w = micron(params["w"]) / total
    reach = {}
    lines = {nets_a["s"]: 0.25 * w, nets_a["d"]: 0.5 * w, nets_b["d"]: 0.75 * w}
    for (left, right), net in zip(strips, strip_net):
        middle = array_x + (left + right) / 2
        y = base + y_flip * lines[net]
        drawing.rect("Metal1.drawing", box(middle - LINE / 2, y - 0.145, middle + LINE / 2, y + 0.145))
        drawing.via(middle, y, 1, 2)
        reach.setdefault(net, []).append((middle, y))
    for net, points in reach.items():
        xs = [p[0] for p in points]
        y = points[0][1]
        grow = max(0.2, (MIN_TRACK - (max(xs) - min(xs))) / 2)
        drawing.rect("Metal2.drawing", box(min(xs) - grow, y - TRACK_WIDTH / 2, max(xs) + grow, y + TRACK_WIDTH / 2))

    # gates of A contacted beyond the far edge, of B beyond the near edge
    for (left, right), owner in zip(poly, pattern):
        middle = array_x + (left + right) / 2
        edge = base + y_flip * (w + PAD_LIFT) if owner == "a" else base - y_flip * PAD_LIFT
        step = y_flip if owner == "a" else -y_flip
        c0 = edge + step * POLY_ENC
        c1 = c0 + step * CONT
        drawing.rect("GatPoly.drawing", box(middle - CONT / 2 - POLY_ENC, edge,
                                            middle + CONT / 2 + POLY_ENC, c1 + step * POLY_ENC))
        drawing.rect("GatPoly.drawing", box(array_x + left, base + (0 if owner == "b" else y_flip * w),
                                            array_x + right, edge))
        drawing.rect("Cont.drawing", box(middle - CONT / 2, c0, middle + CONT / 2, c1))
        drawing.rect("Metal1.drawing", box(middle - 0.13, c0 - step * VIA_END,
                                           middle + 0.13, c1 + step * VIA_END))
        net = nets_a["g"] if owner == "a" else nets_b["g"]
        reach.setdefault(net, []).append((middle, (c0 + c1) / 2))
    for owner, net in (("a", nets_a["g"]), ("b", nets_b["g"])):
        points = reach[net]
        xs = [p[0] for p in points]
        y = points[0][1]
        drawing.rect("Metal1.drawing", box(min(xs) - 0.13, y - 0.13, max(xs) + 0.13, y + 0.13))

    # dummies: gate, source and drain on one Metal1 plate beyond the far edge
    dummy_strips = strips_of(dummy)
    for left in (x, array_x + array_width + spacing):
        far = base + y_flip * (w + PAD_LIFT)
        plate0 = base + y_flip * (w - 0.3)
        for s0, s1 in dummy_strips:
            drawing.rect("Metal1.drawing", box(left + s0, plate0, left + s1, far + y_flip * 0.44))
        drawing.rect("Metal1.drawing", box(left + dummy_strips[0][0], far + y_flip * 0.02,
                                           left + dummy_strips[-1][1], far + y_flip * 0.44))
        gate = poly_of(dummy)[0]
        middle = left + (gate[0] + gate[1]) / 2
        drawing.rect("GatPoly.drawing", box(middle - 0.15, far, middle + 0.15, far + y_flip * 0.3))
        drawing.rect("GatPoly.drawing", box(left + gate[0], base + y_flip * w, left + gate[1], far))
        drawing.rect("Cont.drawing", box(middle - CONT / 2, far + y_flip * POLY_ENC,
                                         middle + CONT / 2, far + y_flip * (POLY_ENC + CONT)))
        reach.setdefault(dummy_net, []).append((middle, far + y_flip * 0.23))
    return reach


# ----------------------------------------------------------------------------
# Channel router
# ----------------------------------------------------------------------------

def assign_tracks(pins, landings, through):
    """Left-edge track assignment with vertical constraints.

    pins: (net, x0, x1, y, side) with side 'low' or 'high'; landings: net to
    Metal3 columns; through: nets drawn across the whole slice. Returns net
    to track index, counted from the low side.
    """
    spans = {}
    for net, x0, x1, _, _ in pins:
        lo, hi = spans.get(net, (x0, x1))
        spans[net] = (min(lo, x0), max(hi, x1))
    for net, columns in landings.items():
        for column in columns:
            lo, hi = spans.get(net, (column, column))
            spans[net] = (min(lo, column - 0.11), max(hi, column + 0.11))
    for net, (lo, hi) in spans.items():
        if hi - lo < MIN_TRACK:
            middle = (lo + hi) / 2
            spans[net] = (middle - MIN_TRACK / 2, middle + MIN_TRACK / 2)
    for net in through:
        spans[net] = (0.0, SLICE_WIDTH)

    below = {net: set() for net in spans}
    lows = [p for p in pins if p[4] == "low"]
    highs = [p for p in pins if p[4] == "high"]
    for low in lows:
        for high in highs:
            if low[0] != high[0] and low[1] < high[2] + M1_SPACE and high[1] < low[2] + M1_SPACE:
                below[high[0]].add(low[0])

    tracks = {}
    index = 0
    while len(tracks) < len(spans):
        ready = sorted((spans[net][0], net) for net in spans
                       if net not in tracks and below[net] <= set(tracks))
        if not ready:
            left = sorted(set(spans) - set(tracks))
            raise RuntimeError(f"cyclic vertical constraints among {left}")
        end = None
        for start, net in ready:
            if end is None or start > end + 0.6:
                tracks[net] = index
                end = spans[net][1]
        index += 1
    return tracks, spans


def draw_channel(drawing, pins, landings, through, y0, tracks, spans):
    """Metal2 tracks from y0 upwards, Metal1 drops from the pins, Via1 and Via2 at the ends."""
    for net, index in tracks.items():
        y = y0 + index * TRACK_PITCH
        lo, hi = spans[net]
        if net in through:
            lo, hi = 0.0, SLICE_WIDTH
        else:
            lo, hi = lo - 0.06, hi + 0.06
        drawing.rect("Metal2.drawing", box(lo, y - TRACK_WIDTH / 2, hi, y + TRACK_WIDTH / 2))
    for net, x0, x1, y, side in pins:
        track = y0 + tracks[net] * TRACK_PITCH
        end = track + VIA / 2 + VIA_END if side == "low" else track - VIA / 2 - VIA_END
        drawing.rect("Metal1.drawing", box(x0, y, x1, end))
        drawing.via((x0 + x1) / 2, track, 1, 2)
    for net, columns in landings.items():
        for column in columns:
            drawing.via(column, y0 + tracks[net] * TRACK_PITCH, 2, 3)


def track_y(y0, tracks, net):
    return y0 + tracks[net] * TRACK_PITCH


# ----------------------------------------------------------------------------
# Rails and ties
# ----------------------------------------------------------------------------

def draw_rail(drawing, y0, net, well):
    """Metal1 rail across the slice over a tie strip: ptap outside the well, ntap inside."""
    # The tie's active area stops short of the sides, so that the implant
    # (ptap) or the well (ntap) encloses it in a lone slice too.
    y1 = y0 + RAIL
    drawing.rect("Metal1.drawing", box(0.0, y0, SLICE_WIDTH, y1))
    middle = (y0 + y1) / 2
    inset = 0.3 if well else 0.15
    drawing.rect("Activ.drawing", box(inset, middle - 0.2, SLICE_WIDTH - inset, middle + 0.2))
    if not well:
        drawing.rect("pSD.drawing", box(0.0, middle - 0.3, SLICE_WIDTH, middle + 0.3))
    pitch = CONT + 0.24
    count = int((SLICE_WIDTH - 2 * inset - 0.3 - CONT) / pitch) + 1
    start = (SLICE_WIDTH - (count - 1) * pitch) / 2
    for index in range(count):
        x = start + index * pitch
        drawing.rect("Cont.drawing", box(x - CONT / 2, middle - CONT / 2, x + CONT / 2, middle + CONT / 2))
    return box(0.0, y0, SLICE_WIDTH, y1)


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

def device_table():
    """The placement table, left half as written and right half mirrored (x of None)."""
    table = []
    for name, kind, w, l, ng, row, x, mirror, up in BACK_END_LEFT:
        table.append((name, kind, w, l, ng, row, x, mirror, up))
        table.append((MIRROR_NAMES[name], kind, w, l, ng, row, None, not mirror, up))
    return table


def build(out_path):
    netlist = read_netlist()
    drawing = Drawing()

    # devices from the table, checked against the netlist
    devices = {}
    mirrored_x = {MIRROR_NAMES[entry[0]]: entry[6] for entry in BACK_END_LEFT}
    for name, kind, w, l, ng, row, x, mirror, up in device_table():
        nets = netlist[name]
        if (nets["type"], nets["w"], nets["l"], nets["ng"]) != (kind, w, l, str(ng)):
            raise ValueError(f"{name} in the table differs from the netlist: {nets}")
        if ROWS[row]["type"] != kind:
            raise ValueError(f"{name} is a {kind}, not a device of row {row}")
        device = Device(drawing, name, nets, 0.0, mirror, up)
        device.x = x if x is not None else SLICE_WIDTH - mirrored_x[name] - device.active_width
        device.row = row
        devices[name] = device

    rows = {row: [d for d in devices.values() if d.row == row] for row in ROWS}
    height = {row: max(d.w for d in members) for row, members in rows.items()}

    # channel pins (x only), to size the channels before the rows are stacked
    def channel_pins(low_row, high_row):
        pins = []
        for row, side in ((low_row, "low"), (high_row, "high")):
            for device in rows[row]:
                device.place(0.0, ROWS[row]["gates_up"])
                device.gate_end = device.w + PAD_LIFT + POLY_ENC - VIA_END
                for net, x0, x1, _ in device.pins():
                    pins.append((net, x0, x1, 0.0, side))
        drawing.top.clear_insts()
        return pins

    stub_columns = {}
    used = [VSS_STRAP[0] + 0.4] + list(CROSSINGS.values())
    for net in INPUT_STUBS:
        candidates = sorted((p[1] + p[2]) / 2 for p in channel_pins("n1", "p1") if p[0] == net)
        for candidate in candidates:
            if all(abs(candidate - other) > 1.0 for other in used):
                stub_columns[net] = candidate
                used.append(candidate)
                break
        else:
            raise RuntimeError(f"no Metal3 column for {net}")

    landings_1 = {net: [column] for net, column in stub_columns.items()}
    for net, column in CROSSINGS.items():
        landings_1.setdefault(net, []).append(column)
    landings_2 = {net: [column] for net, column in CROSSINGS.items()}
    pins_1 = channel_pins("n1", "p1")
    pins_2 = channel_pins("p2", "n2")
    tracks_1, spans_1 = assign_tracks(pins_1, landings_1, THROUGH_LINES)
    tracks_2, spans_2 = assign_tracks(pins_2, landings_2, [])

    # vertical stack
    y = 0.0
    rail_bottom = draw_rail(drawing, y, "vss", well=False)
    y += RAIL
    input_low, input_high = y, y + INPUT_SPACE
    y = input_high + 0.2
    rail_a = draw_rail(drawing, y, "vss", well=False)
    y += RAIL + RAIL_GAP
    base_n1 = y
    channel_1 = base_n1 + height["n1"] + CHANNEL_GAP
    top_1 = channel_1 + (max(tracks_1.values())) * TRACK_PITCH
    base_p1 = top_1 + CHANNEL_GAP + height["p1"]
    rail_b_y = base_p1 + RAIL_GAP
    base_p2 = rail_b_y + RAIL + RAIL_GAP
    channel_2 = base_p2 + height["p2"] + CHANNEL_GAP
    top_2 = channel_2 + (max(tracks_2.values())) * TRACK_PITCH
    base_n2 = top_2 + CHANNEL_GAP + height["n2"]
    rail_c_y = base_n2 + RAIL_GAP
    slice_height = rail_c_y + RAIL

    # well over both pMOS rows and the vdd rail's ntap
    well_low = base_p1 - height["p1"] - 0.6
    well_high = base_p2 + height["p2"] + 0.6
    drawing.rect("NWell.drawing", box(0.0, well_low, SLICE_WIDTH, well_high))
    rail_b = draw_rail(drawing, rail_b_y, "vdd", well=True)
    rail_c = draw_rail(drawing, rail_c_y, "vss", well=False)

    bases = {"n1": base_n1, "p1": base_p1, "p2": base_p2, "n2": base_n2}
    for row, members in rows.items():
        for device in members:
            device.place(bases[row], ROWS[row]["gates_up"])
            device.draw_gate_contact()

    # one implant over each pMOS row, since the PCells' own are too close (pSD.b)
    for row in ("p1", "p2"):
        left = min(d.x for d in rows[row]) - 0.18
        right = max(d.x + d.active_width for d in rows[row]) + 0.18
        away = 1 if ROWS[row]["gates_up"] else -1
        drawing.rect("pSD.drawing", box(left, bases[row] - away * 0.3,
                                        right, bases[row] + away * (height[row] + 0.3)))

    # rail side: sources to the rail, jumpers between series devices
    for row, members in rows.items():
        rail_net = ROWS[row]["rail"]
        depth_rail = -(RAIL_GAP + 0.1)
        jumped = {}
        for device in members:
            for terminal in ("s", "d"):
                net = device.nets[terminal]
                if net == rail_net:
                    device.rail_side(terminal, depth_rail)
                elif net in JUMPERS.get(row, []):
                    device.rail_side(terminal, JUMPER[0])
                    jumped.setdefault(net, []).append(device.rail_x(terminal))
        for net, xs in jumped.items():
            if len(xs) < 2:
                raise RuntimeError(f"jumper {net} in row {row} has one end")
            sample = members[0]
            a = sample.to_global(0.0, JUMPER[0])[1]
            b = sample.to_global(0.0, JUMPER[1])[1]
            drawing.rect("Metal1.drawing", box(min(xs) - 0.08, a, max(xs) + 0.08, b))

    # channels
    def placed_pins(low_row, high_row):
        pins = []
        for row, side in ((low_row, "low"), (high_row, "high")):
            for device in rows[row]:
                for net, x0, x1, y_pin in device.pins():
                    pins.append((net, x0, x1, y_pin, side))
        return pins

    draw_channel(drawing, placed_pins("n1", "p1"), landings_1, THROUGH_LINES, channel_1, tracks_1, spans_1)
    draw_channel(drawing, placed_pins("p2", "n2"), landings_2, [], channel_2, tracks_2, spans_2)

    # Metal3 columns
    for net, column in stub_columns.items():
        drawing.path("Metal3", [(column, input_high), (column, track_y(channel_1, tracks_1, net) + 0.15)],
                     TRACK_WIDTH)
    for net, column in CROSSINGS.items():
        drawing.path("Metal3", [(column, track_y(channel_1, tracks_1, net) - 0.15),
                                (column, track_y(channel_2, tracks_2, net) + 0.15)], TRACK_WIDTH)

    # vss rails joined on Metal3 at the left side
    strap_x = (VSS_STRAP[0] + VSS_STRAP[1]) / 2
    drawing.rect("Metal3.drawing", box(VSS_STRAP[0], RAIL / 2 - 0.3, VSS_STRAP[1], rail_c_y + RAIL / 2 + 0.3))
    for rail in (rail_bottom, rail_a, rail_c):
        middle = rail.center().y * 0.001
        for offset in (-0.25, 0.25):
            drawing.via(strap_x + offset, middle, 1, 3)
        drawing.rect("Metal2.drawing", box(VSS_STRAP[0], middle - 0.3, VSS_STRAP[1], middle + 0.3))

    # input lines: inp abuts from slice to slice, inn is the slice's own tap
    inp_y = (input_low + input_high) / 2 - 0.4
    inn_y = (input_low + input_high) / 2 + 0.4
    inp_line = box(0.0, inp_y - 0.15, SLICE_WIDTH, inp_y + 0.15)
    inn_line = box(EDGE + 1.5, inn_y - 0.15, SLICE_WIDTH - EDGE - 1.5, inn_y + 0.15)
    drawing.rect("Metal2.drawing", inp_line)
    drawing.rect("Metal2.drawing", inn_line)

    # ports
    drawing.label("Metal1", "vss", rail_a)
    drawing.label("Metal1", "vdd", rail_b)
    drawing.label("Metal2", "inp", inp_line)
    drawing.label("Metal2", "inn", inn_line)
    for net in THROUGH_LINES:
        y = track_y(channel_1, tracks_1, net)
        drawing.label("Metal2", net, box(0.0, y - TRACK_WIDTH / 2, SLICE_WIDTH, y + TRACK_WIDTH / 2))
    for net in ("q", "qb"):
        y = track_y(channel_2, tracks_2, net)
        lo, hi = spans_2[net]
        drawing.label("Metal2", net, box(lo, y - TRACK_WIDTH / 2, hi, y + TRACK_WIDTH / 2))

    # outline
    drawing.rect("prBoundary.drawing" if "prBoundary.drawing" in drawing.layers else "Metal1.boundary",
                 box(0.0, 0.0, SLICE_WIDTH, slice_height))

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    drawing.layout.write(out_path)
    return drawing, slice_height


def output_path():
    if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds"):
        return sys.argv[-1]
    out = globals().get("out")
    if out:
        return out
    raise SystemExit("usage: lovaq_comparator.py OUT.gds")


if __name__ == "__main__":
    path = output_path()
    _, height = build(path)
    print(f"{CELL}: {SLICE_WIDTH:.1f} um x {height:.2f} um written to {path}")
