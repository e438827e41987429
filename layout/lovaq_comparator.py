# ============================================================================
# lovaq_comparator.py : layout of the comparator slice
# ============================================================================
# $PYTHON_EXE layout/lovaq_comparator.py OUT.gds

import contextlib
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import klayout.db as db  # noqa: E402

import primitives as p  # noqa: E402
from primitives import box  # noqa: E402

NETLIST = os.path.join(HERE, "..", "spice", "lovaq_comparator.spice")
CELL    = "lovaq_comparator"
PORTS   = ["inp", "inn", "clk", "clkb", "q", "qb", "vdd", "vss"]

# ----------------------------------------------------------------------------
# Frame (um)
# ----------------------------------------------------------------------------

GRID    = 0.005
WIDTH   = 36.0
AXIS    = WIDTH / 2
Y_IN    = 23.1         # between the two input lines
THROUGH = [("inp", "ncc"), ("clk", "latch"), ("clkb", "latch")]

# The nMOS cascodes' gate connection; the route of this net reaches their
# two gate bars.
NMOS_CASCODE_GATE = "vdd"

# Right-hand partner of every left-hand net
PARTNERS = {"fp": "fn", "dp": "dn", "fps": "fns", "ep": "en", "rp1": "rn1", "rp1s": "rn1s", "rp": "rn",
            "sp": "sn", "fp1": "fn1", "sp1": "sn1", "outn": "outp", "xn": "xp", "ea": "eb", "bn": "bp",
            "nor1": "nor2", "q": "qb"}
LEFT = set(PARTNERS)
PARTNERS.update({right: left for left, right in PARTNERS.items()})

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# y is the gate edge of every device in the row, and away the side on which
# the active areas lie (+1 above). Rail rows hold a tie strip and its rail.

ROWS = {
    # name      y               away  rail
    "vss0":    (0.4,            0,    ("vss", False)),
    "ntail":   (4.0,            1,    None),
    "nside":   (11.5,           1,    None),
    "ncas":    (15.6,          -1,    None),
    "ncc":     (Y_IN - 1.6,    -1,    None),
    "pcc":     (Y_IN + 1.6,     1,    None),
    "pcas":    (28.6,           1,    None),
    "pside":   (28.9,           1,    None),
    "ptail":   (40.2,          -1,    None),
    "vdd1":    (42.2,           0,    ("vdd", True)),
    "latchp":  (47.2,          -1,    None),
    "latchn":  (55.0,           1,    None),
    "vss2":    (59.8,           0,    ("vss", False)),
    "logicn":  (62.8,          -1,    None),
    "logicp":  (67.0,           1,    None),
    "vdd2":    (68.8,           0,    ("vdd", True)),
}
HEIGHT = 69.5

# Channels between two rows, whose lines reach the pins of both; heights
# count from the first row
CHANNELS = {"latch": ["latchp", "latchn"], "logic": ["logicn", "logicp"], "nout": ["nside", "ncas"],
            "pout": ["pside", "pcas"]}

# NWell beyond the devices' own: the pMOS pair's column joined to the band
# of its tail and the latch's pMOS row
WELLS = [(12.0, 24.3, 24.0, 31.5), (0.0, 31.4, WIDTH, 47.6), (0.0, 66.5, WIDTH, 69.5),
         (0.7, 11.19, 12.12, 13.3), (WIDTH - 12.12, 11.19, WIDTH - 0.7, 13.3), (0.9, 3.6, 12.2, 5.8)]

# pSD joining the pMOS pair's implant to its cascodes' (pSD.b)
IMPLANTS = [(12.2, 27.9, 23.8, 28.4)]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# name, right-hand partner, row, left edge of the active area, strip nets
# (s or d from the left), and for one finger the side of its gate pad. The
# partner is drawn as the mirror image; a device without one is centred on
# the axis when x is None.

DEVICES = [
    # nMOS tail, start-up and the nMOS half of the bias
    ("XMN3",  None,    "ntail",  None,   "dsds"),
    ("XMS1",  None,    "ntail",   1.2,   "sd"),
    ("XMB1",  None,    "ntail",  21.0,   "sd"),
    ("XMB2",  None,    "ntail",  23.3,   "sd"),
    ("XMS2",  None,    "ntail",  25.1,   "sd"),
    ("XMS3",  None,    "ntail",  26.9,   "sd"),
    ("XMR3",  None,    "ntail",  28.7,   "sd"),
    ("XMR4",  None,    "ntail",  31.0,   "sd",   1),
    ("XMR5",  None,    "ntail",  32.5,   "ds"),

    # cascodes of the pairs
    ("XMN4",  "XMN5",  "ncas",   15.57,  "sdsd"),
    ("XMP14", "XMP15", "pcas",   16.59,  "sd"),

    # precharge, early reset, restore and clamp of fp
    ("XMP5",  "XMP6",  "nside",   6.1,   "sd"),
    ("XMP7",  "XMP8",  "nside",   7.6,   "sd"),
    ("XMP3",  "XMP4",  "nside",   9.5,   "sd"),
    ("XMP1",  "XMP2",  "nside",  11.0,   "sd"),

    # pre-discharge, early reset, restore and clamp of rp1
    ("XMN13", "XMN14", "pside",   4.0,   "sd"),
    ("XMN11", "XMN12", "pside",   5.5,   "sd"),
    ("XMN15", "XMN16", "pside",   7.0,   "ds",   1),
    ("XMN17", "XMN18", "pside",   8.4,   "sd"),

    # pMOS tail and the pMOS half of the bias
    ("XMP13", None,    "ptail",  None,   "dsdsd"),
    ("XMB3",  None,    "ptail",  21.6,   "sd"),
    ("XMB4",  None,    "ptail",  23.8,   "sd"),
    ("XMR1",  None,    "ptail",  26.0,   "sd",   1),
    ("XMR6",  None,    "ptail",  29.47,  "sd"),
    ("XMR2",  None,    "ptail",  31.75,  "ds"),

    # latch pMOS, its resets, the decision inverter and SR set, both second stages' pMOS
    ("XMP31", "XMP32", "latchp", 15.8,   "sd",  -1),
    ("XMP33", "XMP34", "latchp", 14.39,  "sd",  -1),
    ("XMP51", "XMP52", "latchp", 12.98,  "sd",  -1),
    ("XMP61", "XMP62", "latchp", 11.57,  "sd",  -1),
    ("XMP65", "XMP66", "latchp",  9.73,  "sd",  -1),
    ("XMP25", "XMP26", "latchp",  6.61,  "sd",  -1),
    ("XMP21", "XMP22", "latchp",  5.13,  "sd",  -1),
    ("XMP23", "XMP24", "latchp",  3.72,  "ds"),

    # latch nMOS and the foot of its pMOS-path pair, the decision inverter and
    # SR reset, the latch's input pairs, extra paths and both second stages' nMOS
    ("XMN37", None,    "latchn", None,   "sds"),
    ("XMN31", "XMN32", "latchn", 15.8,   "sd",  -1),
    ("XMN51", "XMN52", "latchn", 14.39,  "sd",  -1),
    ("XMN61", "XMN62", "latchn", 12.98,  "sd",  -1),
    ("XMN65", "XMN66", "latchn", 11.14,  "sd",  -1),
    ("XMN33", "XMN34", "latchn",  9.66,  "sd"),
    ("XMN35", "XMN36", "latchn",  7.88,  "sd"),
    ("XMN38", "XMN40", "latchn",  6.47,  "sd",  -1),
    ("XMN39", "XMN41", "latchn",  5.06,  "sd"),
    ("XMN23", "XMN24", "latchn",  3.58,  "sd",  -1),
    ("XMN25", "XMN26", "latchn",  2.17,  "sd"),
    ("XMN21", "XMN22", "latchn",  0.76,  "sd",  -1),

    # early reset: nor of the decision inverters and its complement
    ("XMN55", None,    "logicn", None,   "sd",  -1),
    ("XMN53", "XMN54", "logicn", 15.8,   "sd",  -1),
    ("XMP57", None,    "logicp", None,   "sd",  -1),
    ("XMP54", "XMP56", "logicp", 15.2,   "sd",  -1),
    ("XMP53", "XMP55", "logicp", 13.35,  "ds"),
]

# Common-centroid pairs: half, a, b, row, dummy rail
PAIRS = [
    ("n", "XMN1", "XMN2", "ncc", "vss"),
    ("p", "XMP11", "XMP12", "pcc", "vdd"),
]

# name, left end, height, row whose lines reach its heads
RESISTORS = [("XRB", 0.39, 1.6, "ntail")]

# name, right-hand partner, lower left corner of the MIM, side of the top
# plate's strap, x of the bottom plate's via
CAPACITORS = [
    ("XCS1", "XCS2", 3.36, 13.0,  1,  7.35),
    ("XCS3", "XCS4", 8.65, 30.5, -1,  9.2),
    ("XCR1", None,   30.05, 0.9, -1, 34.95),
    ("XCR2", None,   0.75,  0.9,  1,  0.45),
]

# Tie strips inside the rows: net, left end, right end, row, height, with a mirror image
TIES = [
    ("vdd", 1.2, 11.9, "ntail", 1.5, False),
    ("vdd", 1.0, 5.8,  "nside", 1.3, True),
    ("vss", 1.0, 4.6,  "pside", 2.0, True),
]

# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------
# net, Metal2 lines as (row, height into the row's devices, or 'g' on the
# gate bars, and 'halves' for a line drawn apart on each side), Metal3
# columns. A left-hand net's partner is routed as its mirror image.

SPINES = (0.45, 35.55)

CASCODE_GATE_N = (NMOS_CASCODE_GATE, [("ncas", "g"), ("nside", 1.3, "halves")], [12.2, 23.8])

ROUTES = [
    CASCODE_GATE_N,

    # supplies, with a spine on either side
    ("vss",   [("vss0", 0, "rail", SPINES), ("ntail", "g", "halves", SPINES), ("ntail", 0.5, "halves", SPINES),
               ("ncc", "g", "halves", SPINES), ("pcas", "g", (13.43, 22.57)), ("pside", 2.0, "halves"),
               ("ptail", "g", "halves", SPINES), ("latchn", 4.8, "rail", SPINES), ("vss2", 0, "rail", SPINES),
               ("logicn", 3.0, "rail", SPINES)],
     [0.45, 35.55, 13.43, 22.57]),
    ("vdd",   [("ntail", 1.5, "halves"), ("ntail", -1.36, "halves"), ("nside", 1.3, "halves"),
               ("pcc", "g", "halves"), ("ptail", 0.3), ("vdd1", 0, "rail"), ("latchp", 5.0, "rail"),
               ("logicp", 1.8, "rail"), ("vdd2", 0, "rail")],
     [1.05, 34.95]),

    # inputs, tails and bias
    ("inp",   [("ncc", -1.3), ("pcc", -1.9)], []),
    ("inn",   [("ncc", -1.9), ("pcc", -1.3)], []),
    ("tn",    [("ncc", 2.5), ("ntail", 5.0)], [16.62, 19.38]),
    ("tp",    [("pcc", 1.5), ("ptail", 4.0)], [16.24, 19.76]),
    ("vbn",   [("ntail", "g")], []),
    ("vref",  [("ntail", -0.86), ("ptail", 1.5)], [12.7, 23.3]),
    ("vbp",   [("ntail", 2.0), ("ptail", "g")], [11.5, 24.5]),
    ("start", [("ntail", -1.36)], []),
    ("vrp",   [("ntail", 2.5), ("ntail", 1.0, (29.75,)), ("nside", 0.75, "halves", (6.25, 29.75)),
               ("ptail", -0.86, (10.9, 25.1))], [6.25, 29.75, 10.9, 25.1, 28.25]),
    ("vrt",   [("ntail", 1.0)], []),
    ("vrs",   [("ptail", 0.9)], []),
    ("vrn",   [("ntail", 3.0), ("ntail", -0.86, (31.0,)), ("pside", 0.3, "halves", (5.0, 31.0)),
               ("ptail", 2.0, (31.0,))], [5.0, 31.0, 7.55]),

    # preamplifier outputs and their level shifters
    ("dp",    [("ncc", 2.0), ("ncas", 1.0)], [15.72]),
    ("dn",    [("ncc", 3.0), ("ncas", 1.0)], [20.28]),
    ("ep",    [("pcc", 1.0), ("pcas", 3.0)], [16.74]),
    ("en",    [("pcc", 2.0), ("pcas", 3.0)], [19.26]),
    ("fp",    [("nout", 0.6)], [10.16]),
    ("fps",   [("nside", 0.25), ("nside", -0.86), ("latch", -1.86)], [7.35]),
    ("rp1",   [("pout", 0.9)], [6.85]),
    ("rp1s",  [("pside", -1.86), ("latch", -6.86)], [9.2]),

    # clocks and early reset
    ("clk",   [("nside", "g", "halves"), ("latch", -0.86)], [2.0, 34.0]),
    ("clkb",  [("pside", "g", "halves"), ("latch", -1.36)], [2.7, 33.3]),
    ("ndone", [("nside", -1.36, "halves"), ("logic", -2.36)], [3.4, 32.6]),
    ("done",  [("pside", -0.86, "halves"), ("logic", -3.36)], [5.9, 30.1]),

    # second stages, latch and logic
    ("sp",    [("latchp", 2.0)], []),
    ("rp",    [("latch", -5.86)], []),
    ("fp1",   [("latch", -2.36)], []),
    ("sp1",   [("latchn", 0.5)], []),
    ("xn",    [("latchn", 2.5)], []),
    ("xf",    [("latchn", 3.5)], []),
    ("ea",    [("latchn", 0.4)], []),
    ("bn",    [], [14.5]),
    ("nor1",  [("logicp", 0.5)], []),
]

# Column ends carried past a net's last line, so that the two drain lines of
# a pair's devices are reached by columns of equal length: net, x, y
COLUMN_ENDS = [("dn", 20.28, 19.5), ("en", 19.26, 25.7)]

# Nets whose columns run on Metal4, for their length
LONG = ["fps", "rp1s", "ndone", "done"]

# Port labels on Metal1 rails and Metal2 lines: net, row, height, x span
LABELS = [
    ("vss",  "vss0",   0,     (0.0, WIDTH)),
    ("vdd",  "vdd1",   0,     (0.0, WIDTH)),
    ("inp",  "ncc",   -1.3,   (0.0, WIDTH)),
    ("inn",  "ncc",   -1.9,   (16.0, 20.0)),
    ("clk",  "latch", -0.86, (0.0, WIDTH)),
    ("clkb", "latch", -1.36, (0.0, WIDTH)),
    ("q",    "latch", -6.36, (11.7, 12.7)),
    ("qb",   "latch", -6.36, (WIDTH - 12.7, WIDTH - 11.7)),
]

# Mirrored pairs with pins on both sides: left-hand net, row, its height on
# the left, on the right, Metal3 columns
CROSSINGS = [
    ("outn", "latch", -2.86, -3.36, []),
    ("bn",   "latch", -3.86, -4.86, [14.5]),
    ("q",    "latch", -6.36, -5.36, []),
    ("bn",   "logic", -0.86, -1.86, [14.5]),
]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path=NETLIST):
    """Instance name to terminals and sizes, from the slice's subcircuit."""
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt" and fields[1] == CELL:
                inside = True
                continue
            if fields[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            params = dict(field.split("=") for field in fields if "=" in field)
            terms = [field for field in fields[1:] if "=" not in field]
            if terms[-1] in ("sg13_lv_nmos", "sg13_lv_pmos") and len(terms) == 5:
                devices[fields[0]] = {"d": terms[0], "g": terms[1], "s": terms[2], "b": terms[3],
                                      "type": terms[4][8:], "w": params["w"], "l": params["l"],
                                      "ng": params.get("ng", "1")}
            elif terms[-1] == "cap_cmim" and len(terms) == 3:
                devices[fields[0]] = {"plus": terms[0], "minus": terms[1], "type": "cmim",
                                      "w": params["w"], "l": params["l"]}
            elif terms[-1] == "rhigh" and len(terms) == 4:
                devices[fields[0]] = {"plus": terms[0], "minus": terms[1], "type": "rhigh",
                                      "w": params["w"], "l": params["l"], "b": params.get("b", "0")}
            else:
                raise ValueError(f"{path}: no layout for the line '{line.strip()}'")
    if not devices:
        raise ValueError(f"{path}: no subcircuit {CELL}")
    return devices


def mirror_nets(nets):
    return [PARTNERS.get(net, net) for net in nets]


def check_placement(netlist, placed):
    """Every device of the netlist drawn exactly once, at its own w, l and ng."""
    names = [entry[0] for entry in placed]
    missing = sorted(set(netlist) - set(names))
    twice = sorted({name for name in names if names.count(name) > 1})
    if missing or twice:
        raise ValueError(f"devices not placed: {missing}, placed twice: {twice}")
    for name, kind, w, l, ng in placed:
        nets_of = netlist[name]
        wanted = (nets_of["type"], p.micron(nets_of["w"]), nets_of["l"], int(nets_of.get("ng", 1)))
        if kind == "rhigh":
            wanted = ("rhigh", p.micron(nets_of["l"]), nets_of["w"], 1)
        if (kind, round(w, 6), l, int(ng)) != (wanted[0], round(wanted[1], 6), wanted[2], wanted[3]):
            raise ValueError(f"{name} drawn as {kind} w={w:g}u l={l} ng={ng}, not as in the netlist")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Slice:
    def __init__(self, netlist):
        self.netlist = netlist
        self.drawing = p.Drawing(CELL, AXIS)
        self.pins = {row: [] for row in ROWS}
        self.landings = {}
        self.taps = {}
        self.placed = []
        self.wells = []

    def entry(self, name):
        if name not in self.netlist:
            raise ValueError(f"{name} is in the placement table but not in the netlist")
        return self.netlist[name]

    def members(self, row):
        """The rows whose pins a line in row (or in a channel) reaches, each with its pins."""
        return [(member, pin) for member in CHANNELS.get(row, [row]) for pin in self.pins[member]]

    def row_y(self, row, height):
        y, away, _ = ROWS[CHANNELS.get(row, [row])[0]]
        if height == "g":
            return y - away * (p.PAD_LIFT + p.CONT / 2 + p.POLY_ENC + 0.05)
        return y + (away or 1) * height

    def device(self, name, x, row, nets, shift=0):
        nets_of = self.entry(name)
        y, away, _ = ROWS[row]
        ng = int(nets_of["ng"])
        finger = max(p.micron(nets_of["w"]) / ng, 0.3)
        bottom = y if away > 0 else y - finger
        mos = p.Mos(self.drawing, nets_of["type"], nets_of["w"], nets_of["l"], ng, x, bottom, nets, nets_of["g"])
        bar, span = mos.gate("down" if away > 0 else "up", shift)
        self.pins[row] += [("strip", net, strip, *mos.strip_y, None) for net, strip in zip(nets, mos.strips)]
        self.pins[row].append(("bar", nets_of["g"], (span[0] + span[1]) / 2, bar, bar, span))
        if nets_of["type"] == "pmos":
            self.wells.append((row, x, bottom, x + mos.width, bottom + finger))
        self.placed.append((name, nets_of["type"], p.micron(nets_of["w"]), nets_of["l"], ng))

    def place(self, name, partner, row, x, pattern, shift=0):
        nets_of = self.entry(name)
        ng = int(nets_of["ng"])
        if len(pattern) != ng + 1 or set(pattern) - {"s", "d"}:
            raise ValueError(f"{name}: strips '{pattern}' do not fit {ng} fingers")
        width = p.active_width(self.drawing, nets_of["type"], nets_of["w"], nets_of["l"], ng)
        nets = [nets_of[terminal] for terminal in pattern]
        if x is None:
            x = AXIS - width / 2
        self.device(name, x, row, nets, shift)
        if partner:
            other = self.entry(partner)
            mirrored = [other[terminal] for terminal in reversed(pattern)]
            if mirrored != mirror_nets(reversed(nets)) or mirror_nets([nets_of["g"]]) != [other["g"]] or \
                    any(other[key] != nets_of[key] for key in ("type", "w", "l", "ng")):
                raise ValueError(f"{partner} is not the mirror image of {name}")
            self.device(partner, WIDTH - x - width, row, mirrored, -shift)

    def pair(self, half, names, row, rail):
        a, b = (self.entry(name) for name in names)
        y, away, _ = ROWS[row]
        frame = self.drawing.flipped(y) if away < 0 else contextlib.nullcontext()
        with frame:
            geometry = p.centroid_pair(self.drawing, a["type"], {"a": a, "b": b}, AXIS, y, rail,
                                       "outer")
            if a["type"] == "pmos":
                p.p_region(self.drawing, geometry["extent"][0], y, geometry["extent"][1], geometry["top"])
        for kind_of, net, x, y0, y1, span in geometry["pins"]:
            if away < 0:
                y0, y1 = 2 * y - y1, 2 * y - y0
            self.pins[row].append((kind_of, net, x, y0, y1, span))
        for key, name in zip("ab", names):
            w, l, ng = geometry["drawn"][key]
            self.placed.append((name, a["type"], w, l, ng))

    def resistor(self, name, x, y, row):
        nets_of = self.entry(name)
        cell = self.drawing.pcell("rhigh", w=nets_of["w"], l=nets_of["l"], b=nets_of["b"])
        length = p.micron(nets_of["l"])
        self.drawing.instance(cell, db.DTrans(1, False, x + length + 0.61, y - 0.25))
        for net, end in ((nets_of["minus"], x + 0.33), (nets_of["plus"], x + length + 0.89)):
            self.pins[row].append(("pad", net, end, y, y, None))
        self.placed.append((name, "rhigh", length, nets_of["w"], 1))

    def capacitor(self, name, partner, x, y, side, bottom):
        nets_of = self.entry(name)
        cell = self.drawing.pcell("cmim", w=nets_of["w"], l=nets_of["l"])
        views = self.drawing.mirrored(PARTNERS) if partner else contextlib.nullcontext()
        with views:
            plus, minus = p.cap(self.drawing, cell, x, y, nets_of["plus"], nets_of["minus"], side, bottom)
        landings = [(nets_of["plus"], plus), (nets_of["minus"], minus)]
        if partner:
            other = self.entry(partner)
            if [other["plus"], other["minus"]] != mirror_nets([nets_of["plus"], nets_of["minus"]]) or \
                    (other["w"], other["l"]) != (nets_of["w"], nets_of["l"]):
                raise ValueError(f"{partner} is not the mirror image of {name}")
            landings += [(PARTNERS.get(net, net), (WIDTH - point[0], point[1])) for net, point in landings]
        for net, point in landings:
            self.landings.setdefault(net, []).append(point)
        for placed in [name] + ([partner] if partner else []):
            self.placed.append((placed, "cmim", p.micron(nets_of["w"]), nets_of["l"], 1))

    def rail(self, row, net, well):
        y = ROWS[row][0]
        p.tie_row(self.drawing, 0.3, WIDTH - 0.3, y, net, well)
        self.drawing.rect("Metal1.drawing", box(0.0, y - p.RAIL / 2, WIDTH, y + p.RAIL / 2), net)
        self.pins[row].append(("rail", net, None, y, y, None))

    def tie(self, net, x0, x1, row, height, mirrored):
        y = self.row_y(row, height)
        well = net == "vdd"
        for left, right in ((x0, x1), (WIDTH - x1, WIDTH - x0))[:2 if mirrored else 1]:
            p.tie_row(self.drawing, left, right, y, net, well)
            self.pins[row].append(("pad", net, (left + right) / 2, y, y, None))

    # ------------------------------------------------------------------------
    # Routes
    # ------------------------------------------------------------------------

    def connect(self, row, pin, y, tap=True):
        """Joins one pin of a row to the Metal2 line at y; returns the x that the line must reach."""
        drawing = self.drawing
        kind, net, x, y0, y1, _ = pin
        away = ROWS[row][1]
        if kind == "end":
            return x
        if kind == "strip" and not y0 - 1e-6 <= y <= y1 + 1e-6:
            edge = y1 if y > y1 else y0
            if away * (y - edge) < 0:
                for other in self.pins[row]:
                    if other[0] == "bar" and other[1] != net and other[5][0] - 0.26 < x < other[5][1] + 0.26 \
                            and min(edge, y) < other[3] < max(edge, y):
                        raise ValueError(f"{net}: its strip at x {x:.2f} would cross a gate bar in row {row}")
            drawing.rect("Metal1.drawing", box(x - 0.08, edge, x + 0.08, y), net)
        elif kind in ("bar", "pad") and abs(y - y0) > 1e-6:
            if kind == "bar" and away * (y - y0) > 0:
                raise ValueError(f"{net}: a stub from its gate bar in row {row} would cross the row")
            drawing.rect("Metal1.drawing", box(x - 0.08, y0, x + 0.08, y), net)
        near = [point for point in self.taps.get((net, round(y, 3)), []) if abs(point - x) < 0.45]
        if not tap:
            return x
        if not near:
            p.tap(drawing, net, x, y)
            self.taps.setdefault((net, round(y, 3)), []).append(x)
        else:
            drawing.rect("Metal1.drawing", box(min(x, near[0]) - 0.08, y - 0.08, max(x, near[0]) + 0.08, y + 0.08), net)
        return x

    def route(self, net, lines, columns):
        drawing = self.drawing
        heights = {}
        halves = set()
        rails = set()
        reach = {}
        for row, height, *options in lines:
            y = self.row_y(row, height)
            heights.setdefault(row, []).append(y)
            if "halves" in options:
                halves.add((row, y))
            if "rail" in options:
                rails.add((row, y))
            reach[(row, y)] = next((list(option) for option in options if isinstance(option, tuple)), columns)
        spans = {}
        choices = {}
        for row, ys in heights.items():
            for member, pin in self.members(row):
                if pin[1] == net:
                    choices.setdefault((member, pin), []).extend((row, y) for y in ys)
        for (member, pin), lines_of in choices.items():
            kind, _, x, y0, y1, _ = pin
            row, y = min(lines_of, key=lambda line: 0 if y0 <= line[1] <= y1 else
                         min(abs(line[1] - y0), abs(line[1] - y1)))
            if (row, y) in rails and kind not in ("strip", "rail"):
                raise ValueError(f"{net}: only strips reach the rail at {y:.2f}")
            if kind != "rail":
                spans.setdefault((row, y), []).append(self.connect(member, pin, y, (row, y) not in rails))
        drawn = []
        for row, ys in heights.items():
            for y in ys:
                if (row, y) in rails:
                    drawn += [(y, column) for column in reach[(row, y)]]
                    continue
                pins = spans.get((row, y), [])
                xs = pins + reach[(row, y)]
                if not pins and not reach[(row, y)]:
                    raise ValueError(f"{net}: its line at {y:.2f} in row {row} reaches nothing")
                parts = [xs]
                if (row, y) in halves:
                    parts = [[x for x in xs if (x < AXIS) == left] for left in (True, False)
                             if any((x < AXIS) == left for x in pins)]
                for part in parts:
                    left, right = min(part) - p.PAD / 2, max(part) + p.PAD / 2
                    if right - left < 0.7:
                        left, right = (left + right) / 2 - 0.35, (left + right) / 2 + 0.35
                    left, right = math.floor(left / GRID + 1e-6) * GRID, math.ceil(right / GRID - 1e-6) * GRID
                    if (net, row) in THROUGH:
                        left, right = 0.0, WIDTH
                    half = p.TRACK / 2 if row in CHANNELS or row == "pside" else p.PAD / 2
                    drawing.rect("Metal2.drawing", box(left, y - half, right, y + half), net)
                    drawn += [(y, column) for column in reach[(row, y)] if left < column < right]
        rail_ys = {y for _, y in rails}
        for column in columns:
            served = [y for y, x in drawn if x == column]
            ys = served + [y for x, y in self.landings.get(net, []) if abs(x - column) < 1e-6]
            if not ys:
                raise ValueError(f"{net}: its column at {column} reaches nothing")
            metal = 4 if PARTNERS.get(net, net) in LONG or net in LONG else 3
            drawing.wire(net, metal, [(column, min(ys)), (column, max(ys))], 0.2 if metal == 4 else p.TRACK)
            for y in served:
                if y in rail_ys:
                    drawing.via(net, column, y, 1, metal, pads=(p.PAD, 0.5))
                else:
                    drawing.via(net, column, y, 2, metal)

    def cross(self, net, row, high, low, columns):
        """A mirrored pair whose pins lie on both sides, on two lines that change heights at the axis."""
        partner = PARTNERS[net]
        ys = {net: (self.row_y(row, high), self.row_y(row, low)), partner: (self.row_y(row, low), self.row_y(row, high))}
        reach = {}
        for name, (left_y, right_y) in ys.items():
            points = [(pin[2], left_y if pin[2] < AXIS else right_y) for _, pin in self.members(row) if pin[1] == name]
            mirrored = columns if name == net else [WIDTH - column for column in columns]
            points += [(column, left_y if column < AXIS else right_y) for column in mirrored]
            for member, pin in self.members(row):
                if pin[1] == name:
                    self.connect(member, pin, left_y if pin[2] < AXIS else right_y)
            for x, y in points[len(points) - len(mirrored):]:
                self.drawing.via(name, x, y, 2, 4 if name in LONG or PARTNERS[name] in LONG else 3)
                self.landings.setdefault(name, []).append((x, y))
            xs = [x for x, _ in points]
            reach[name] = (min(xs + [AXIS]) - p.PAD / 2, max(xs + [AXIS]) + p.PAD / 2)
        p.crossing(self.drawing, net, partner, AXIS, ys[net][0], ys[net][1], reach[net][0], reach[net][1],
                   reach[partner][0], reach[partner][1])


def build(out_path, netlist_path=NETLIST):
    netlist = read_netlist(netlist_path)
    piece = Slice(netlist)
    for row, (_, _, rail) in ROWS.items():
        if rail:
            piece.rail(row, *rail)
    for half, a, b, row, rail in PAIRS:
        piece.pair(half, (a, b), row, rail)
    for name, partner, row, x, pattern, *shift in DEVICES:
        piece.place(name, partner, row, x, pattern, *shift)
    for net, x0, x1, row, height, mirrored in TIES:
        piece.tie(net, x0, x1, row, height, mirrored)
    for name, x, y, row in RESISTORS:
        piece.resistor(name, x, y, row)
    for name, partner, x, y, side, bottom in CAPACITORS:
        piece.capacitor(name, partner, x, y, side, bottom)

    # one well over every group of pMOS devices of a row
    groups = []
    for row, x0, y0, x1, y1 in sorted(piece.wells):
        if groups and groups[-1][0] == row and x0 - groups[-1][3] < 1.5:
            groups[-1] = (row, groups[-1][1], min(y0, groups[-1][2]), x1, max(y1, groups[-1][4]))
        else:
            groups.append((row, x0, y0, x1, y1))
    for _, x0, y0, x1, y1 in groups:
        p.p_region(piece.drawing, x0, y0, x1, y1)
    for x0, y0, x1, y1 in WELLS:
        piece.drawing.rect("NWell.drawing", box(x0, y0, x1, y1))
    for x0, y0, x1, y1 in IMPLANTS:
        piece.drawing.rect("pSD.drawing", box(x0, y0, x1, y1))

    check_placement(netlist, piece.placed)

    for net, x, y in COLUMN_ENDS:
        piece.landings.setdefault(net, []).append((x, y))
    for net, row, high, low, columns in CROSSINGS:
        piece.cross(net, row, high, low, columns)
    for net, lines, columns in ROUTES:
        piece.route(net, lines, columns)
        if net in LEFT and PARTNERS[net] not in [entry[0] for entry in ROUTES]:
            piece.route(PARTNERS[net], lines, [WIDTH - column for column in columns])

    drawing = piece.drawing
    for net, row, height, (x0, x1) in LABELS:
        y = piece.row_y(row, height)
        rail = row in ROWS and ROWS[row][2]
        metal = "Metal1" if rail else "Metal2"
        half = p.RAIL / 2 if rail else p.TRACK / 2
        drawing.label(metal, net, box(x0, y - half, x1, y + half))
    drawing.rect("prBoundary.drawing", box(0.0, 0.0, WIDTH, HEIGHT))
    shorts = drawing.shorts()
    if shorts:
        drawing.layout.write(out_path + ".shorts.gds")
        raise RuntimeError(f"wires of different nets touch: {shorts}")
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    drawing.layout.write(out_path)
    return piece


if __name__ == "__main__":
    if len(sys.argv) != 2 or not sys.argv[1].endswith(".gds"):
        raise SystemExit("usage: lovaq_comparator.py OUT.gds")
    piece = build(sys.argv[1])
    print(f"{CELL}: {WIDTH:.2f} um x {HEIGHT:.2f} um written to {sys.argv[1]}")
