# ============================================================================
# preamplifiers.py : input region of the slice with both preamplifiers
# ============================================================================

import math

from input_stage import COLUMN_WIDTH, Stack, check_input_devices, land, pair_width
from lovaq_comparator import (LINE, RAIL, RAIL_GAP, SLICE_WIDTH, TRACK_WIDTH, VIA, VIA_END, Channel, Device, Drawing, box,
                              centroid_order, draw_rail, micron, place_pair_common_centroid)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# Heights are counted outwards from the axis between the input lines, up for
# the nMOS half and down for the pMOS half. Both halves hold the same stack
# of elements, the pMOS half in one n-well: pair, channel C1, row A, rail,
# row B, channel C2, row C, rail. Every mirrored element takes the larger
# height of the two halves, so the halves stay mirror images in y.

PAIR_GAP      = 1.4     # axis to the pair's near active edge
LINE_OFFSET   = 0.4     # inn above and inp below the axis
LINE_HALF     = 0.15
INP_TAB       = 0.3     # width of the tabs where inp meets the sides on the axis
INN_INSET     = 0.51    # inn stops short of the sides, since each slice has its own tap
TWIST         = 0.4     # centre line to the vias where inp and inn change places
EDGE          = 0.4     # slice side to the first active area of a row
DEVICE_GAP    = 0.65    # between two active areas of a row
PAIR_REACH    = 1.8     # pair's Metal2 lines beyond its array, room for the columns
ROW_CLEAR     = 1.0     # device's far edge to the first track of its channel
SIDE_CLEAR    = 0.5     # rail-side edge or rail to a rail-side track
TRACK_PITCH   = 0.6     # channel tracks of the region
COLUMN_PITCH  = 1.0     # Metal3 columns of two nets
CLOCK_PITCH   = 1.3     # a clock column and the column of another net
COLUMN_RANGE  = (1.6, SLICE_WIDTH - 1.6)
COLUMN_STEP   = 0.05

HALVES = {
    "n": {"sign":  1, "type": "nmos", "rail": "vss"},
    "p": {"sign": -1, "type": "pmos", "rail": "vdd"},
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Side lines are (name, partner, orientation, strip taken to the gate side),
# packed from the slice's left side inwards and mirrored to the right. A
# centre entry is a series stack (lower, upper) drawn by Stack.

# left device first, so that fp and rp1 stay in the left half
PAIRS = {"n": ("XMN1", "XMN2"), "p": ("XMP7", "XMP8")}

# Gate drops as offsets from the array's centre (um), left and right half,
# device A first. The nMOS B drops share the vias where inn meets the input
# crossover. The nMOS A drops are not mirror images: the left one lies on an
# extension of its bar, and of the placements tried this pair of drops gave
# the smallest extracted offset.
DROPS = {"n": ((-2.55, 1.9), (-TWIST, TWIST)), "p": ((-3.08, 3.08), (-1.32, 1.32))}

ROWS = {
    ("n", "A"): {"side": [("XMN7",  "XMN8",  "r0", "d"),
                          ("XMN9",  "XMN10", "r0", "d"),
                          ("XMN15", "XMN16", "r0", "d")],
                 "centre": []},
    ("n", "B"): {"side": [("XMN13", "XMN14", "r0", "d"),
                          ("XMN11", "XMN12", "r0", "s")],
                 "centre": [("XMN4", "XMN3")]},
    ("n", "C"): {"side": [("XMN17", "XMN19", "r0", "s"),
                          ("XMN20", "XMN18", "r0", "d")],
                 "centre": []},
    ("p", "A"): {"side": [("XMP1",  "XMP2",  "r0", "d"),
                          ("XMP13", "XMP14", "r0", "d"),
                          ("XMP19", "XMP20", "r0", "d")],
                 "centre": []},
    ("p", "B"): {"side": [("XMP5",  "XMP6",  "r0", "d"),
                          ("XMP3",  "XMP4",  "r0", "s")],
                 "centre": [("XMP10", "XMP9")]},
    ("p", "C"): {"side": [("XMP15", "XMP17", "r0", "d"),
                          ("XMP18", "XMP16", "r0", "s")],
                 "centre": []},
}

# Rows A and C face the axis, row B faces away from it
OUTWARD = {"A": False, "B": True, "C": False}

# Nets routed as mirror images about the slice's centre line
MATCHED = [("fp", "fn"), ("rp", "rn"), ("rp1", "rn1"), ("fp1", "fn1"), ("sp", "sn"), ("sp1", "sn1")]

# Middle nodes of the nMOS split stacks, which swap tracks at the centre line, and their channel
TWISTED = [("nand1", "nand2")]
TWISTED_IN = ["n:C2"]

# clkb crosses the slice in channel C1 of the nMOS half and never enters the back end
THROUGH = {"n:C1": ["clkb"]}

CLOCKS = ("clk", "clkb")

# Nets shared by both halves, routed on twin columns mirrored about the centre line
SHARED = ["clk", "clkb", "stopn", "stopp", "vdd", "vss"]

# Levels from the bottom of the slice to the back end, as the columns see them
LEVELS = (["p:rail_C", "p:J_C", "p:row_C", "p:C2", "p:row_B", "p:J_B", "p:rail_A", "p:J_A", "p:row_A",
           "p:C1", "p:pair", "inp", "inn", "n:pair", "n:C1", "n:row_A", "n:J_A", "n:rail_A", "n:J_B",
           "n:row_B", "n:C2", "n:row_C", "n:J_C", "n:rail_C", "top"])
LEVEL = {name: index for index, name in enumerate(LEVELS)}


def gates_up(half, row):
    return (HALVES[half]["sign"] > 0) == OUTWARD[row]


# ----------------------------------------------------------------------------
# Column router
# ----------------------------------------------------------------------------

class Presence:
    """Where a net can be reached by a Metal3 column: a channel track, a Metal1 or Metal2
    piece, or the top of the region."""

    def __init__(self, net, level, kind, x_range, channel=None, hint=None):
        self.net = net
        self.level = LEVEL[level]
        self.kind = kind
        self.x_range = x_range
        self.channel = channel
        self.hint = hint


class Columns:
    """Metal3 columns between the presences of each net, taken in order of height."""

    def __init__(self):
        self.columns = []      # (net, x, low level, high level)
        self.segments = []     # (net, x, lower presence, upper presence)

    def block(self, net, x, low, high):
        self.columns.append((net, x, low, high))

    def free(self, net, x, low, high):
        """Two columns meeting at one level are on the same x or a pitch apart, even of one net."""
        return all(high < o_low or o_high < low or abs(x - o_x) >= self.pitch(net, other) - 1e-6
                   or (other == net and abs(x - o_x) < 1e-6)
                   for other, o_x, o_low, o_high in self.columns)

    @staticmethod
    def pitch(net, other):
        """Clock columns keep a wider pitch to the columns of other nets, to cut the kick on them,
        and so do all columns to the Metal3 crossover of inp."""
        if net != other and ((net in CLOCKS) != (other in CLOCKS) or "inp" in (net, other)):
            return CLOCK_PITCH
        return COLUMN_PITCH

    def candidates(self, x_range, targets):
        lo = max(x_range[0], COLUMN_RANGE[0])
        hi = min(x_range[1], COLUMN_RANGE[1])
        if hi < lo - 1e-9:
            return []
        # spots on a 0.05 um grid, so that every column edge is on the layout grid
        first = math.ceil(lo / COLUMN_STEP - 1e-6)
        last = math.floor(hi / COLUMN_STEP + 1e-6)
        spots = {round(index * COLUMN_STEP, 3) for index in range(first, last + 1)}
        if x_range[0] == x_range[1]:
            spots = {round(x_range[0], 3)}
        return sorted(spots, key=lambda x: (min(abs(x - t) for t in targets), x))

    def chain(self, presences, rails):
        """Presences of one net in order of height, with the nearest rail put in if the net has rails."""
        chain = sorted(presences, key=lambda p: p.level)
        if rails:
            nearest = min(rails, key=lambda r: min(abs(r.level - p.level) for p in chain))
            chain = sorted(chain + [nearest], key=lambda p: p.level)
        return chain

    def segment_range(self, lower, upper):
        lo = max(lower.x_range[0], upper.x_range[0])
        hi = min(lower.x_range[1], upper.x_range[1])
        return lo, hi

    def targets(self, lower, upper, previous):
        fixed = [p for p in (lower, upper) if p.kind != "track"]
        targets = [sum(p.x_range) / 2 for p in fixed] or [p.hint for p in (lower, upper) if p.hint is not None]
        return ([previous] if previous is not None else []) + (targets or [SLICE_WIDTH / 2])

    def route(self, net, chain, mirror=None):
        """Routes one chain; with mirror = (net, chain), the partner takes the mirrored columns."""
        # a chain that ends on a stub follows the stub's column where it can
        stubs = [p.x_range[0] for p in chain if p.kind == "top" and p.x_range[0] == p.x_range[1]]
        previous = None
        for index, (lower, upper) in enumerate(zip(chain, chain[1:])):
            low, high = lower.level, upper.level
            lo, hi = self.segment_range(lower, upper)
            spots = self.candidates((lo, hi), self.targets(lower, upper, previous))
            for x in reversed([previous] + stubs[:1]):
                if x is not None and lo - 1e-6 <= x <= hi + 1e-6:
                    spots = [x] + [spot for spot in spots if spot != x]
            for x in spots:
                if not self.free(net, x, low, high):
                    continue
                if mirror and mirror[0] == net and abs(x - SLICE_WIDTH / 2) < 1e-6:
                    pass
                elif mirror:
                    # the first net of a pair keeps to the left half, so that the two do not cross
                    if x > SLICE_WIDTH / 2 - COLUMN_PITCH / 2 + 1e-6:
                        continue
                    partner, partner_chain = mirror
                    p_lower, p_upper = partner_chain[index], partner_chain[index + 1]
                    lo, hi = self.segment_range(p_lower, p_upper)
                    x_mirror = round(SLICE_WIDTH - x, 3)
                    if not (lo - 1e-6 <= x_mirror <= hi + 1e-6 and abs(x - x_mirror) >= COLUMN_PITCH - 1e-6
                            and self.free(partner, x_mirror, low, high)):
                        continue
                    self.block(partner, x_mirror, low, high)
                    self.segments.append((partner, x_mirror, p_lower, p_upper))
                self.block(net, x, low, high)
                self.segments.append((net, x, lower, upper))
                previous = x
                break
            else:
                raise RuntimeError(f"{net}: no free column from {LEVELS[low]} to {LEVELS[high]}")


# ----------------------------------------------------------------------------
# Input region
# ----------------------------------------------------------------------------

class InputRegion:
    """Both preamplifiers, their second stages and the swing limits, between the slice's
    bottom vdd rail and the vss rail under the back end."""

    def __init__(self, drawing, netlist):
        check_input_devices(netlist)
        self.drawing = drawing
        self.netlist = netlist
        self.rows = {}
        self.pairs = {}
        for (half, row), content in ROWS.items():
            self.rows[(half, row)] = self.make_row(half, row, content)
        placed = {name for members in self.rows.values() for d in members for name in d.names}
        placed |= {name for pair in PAIRS.values() for name in pair}
        self.names = placed

    # placement in x -------------------------------------------------------

    def device(self, name, x, orient, up, half, row):
        nets = self.netlist[name]
        if nets["type"] != HALVES[half]["type"]:
            raise ValueError(f"{name} is a {nets['type']} in the {HALVES[half]['type']} half")
        device = Device(self.drawing, name, nets, x, orient, up, row, gates_up(half, row))
        device.names = {name}
        return device

    def series(self, lower, upper, x, half, row):
        for name in (lower, upper):
            if self.netlist[name]["type"] != HALVES[half]["type"]:
                raise ValueError(f"{name} is a {self.netlist[name]['type']} in the {HALVES[half]['type']} half")
        return Stack(self.drawing, lower, upper, self.netlist, x, HALVES[half]["rail"], gates_up(half, row),
                     DEVICE_GAP)

    def make_row(self, half, row, content):
        members = []
        x = EDGE
        for name, partner, orient, up in content["side"]:
            first = self.device(name, x, orient, up, half, row)
            mirror_x = SLICE_WIDTH - x - first.active_width
            second = self.device(partner, mirror_x, "r0" if orient == "m90" else "m90", up, half, row)
            members += [first, second]
            x += first.active_width + DEVICE_GAP
        side_end = x - DEVICE_GAP
        # the upper device of a stack sits on the centre line, so that its
        # drain meets the pair's source in a straight column
        for lower, upper in content["centre"]:
            scratch = self.series(lower, upper, 0.0, half, row)
            drains = scratch.upper.strips_of(scratch.upper.nets["d"])
            x = round(SLICE_WIDTH / 2 - sum(drains) / len(drains), 2)
            if x < side_end + DEVICE_GAP - 1e-6:
                raise ValueError(f"row {half}{row}: the centre stack overlaps the side devices")
            members.append(self.series(lower, upper, x, half, row))
        if len(content["centre"]) > 1:
            raise ValueError(f"row {half}{row}: one stack a row")
        return members

    # pins -------------------------------------------------------------------

    def row_pins(self, half, row):
        """Gate-side pins and rail-side pins of a row, each with its side in its channel."""
        up = gates_up(half, row)
        gate_side = "low" if up else "high"
        rail_side = "high" if up else "low"
        rail = HALVES[half]["rail"]
        gate_pins, rail_pins = [], []
        for device in self.rows[(half, row)]:
            for net, x0, x1, y in device.pins():
                gate_pins.append((net, x0, x1, y, gate_side))
            pin = device.down_pin()
            if pin and pin[0] != rail:
                rail_pins.append((*pin, rail_side))
        return gate_pins, rail_pins

    def channel_pins(self):
        pins = {}
        for half in HALVES:
            gate_a, rail_a = self.row_pins(half, "A")
            gate_b, rail_b = self.row_pins(half, "B")
            gate_c, rail_c = self.row_pins(half, "C")
            pins[f"{half}:C1"] = gate_a + self.dummy_pins(half)
            pins[f"{half}:J_A"] = rail_a
            pins[f"{half}:J_B"] = rail_b
            pins[f"{half}:C2"] = gate_b + gate_c
            pins[f"{half}:J_C"] = rail_c
        return pins

    def dummy_pins(self, half):
        pair = self.pairs.get(half, {})
        sign = HALVES[half]["sign"]
        return [(net, x - LINE / 2, x + LINE / 2, pair.get("base", 0.0) + sign * offset, "low" if sign > 0 else "high")
                for net, x, offset in pair.get("dummies", [])]

    # pairs --------------------------------------------------------------------

    def pair_left(self, half):
        return (SLICE_WIDTH - pair_width(self.drawing, self.netlist[PAIRS[half][0]])) / 2

    def pair_geometry(self, half):
        """Via points of a pair drawn at base 0 in a scratch layout, as offsets away from its near edge."""
        first, second = PAIRS[half]
        sign = HALVES[half]["sign"]
        scratch = Drawing()
        reach, lines, _ = place_pair_common_centroid(scratch, self.netlist[first], self.netlist[second],
                                                     self.pair_left(half), 0.0, HALVES[half]["rail"], sign > 0,
                                                     PAIR_REACH)
        return ({net: [(x, y * sign) for x, y in points] for net, points in reach.items()},
                {net: (x0, x1, y * sign) for net, (x0, x1, y) in lines.items()})

    def drop_points(self, half, gates):
        """Gate drops of a pair as (net, side, x of the drop, x of the nearest point of its bar)."""
        centre = (gates[0] + gates[-1]) / 2
        order = centroid_order(len(gates) // 2)
        drops = []
        for name, device, offsets in zip(PAIRS[half], "ab", DROPS[half]):
            for side, offset in zip(("left", "right"), offsets):
                x = centre + offset
                bar = [g for g, owner in zip(gates, order) if owner == device and (g < centre) == (side == "left")]
                drops.append((self.netlist[name]["g"], side, x, min(max(x, min(bar)), max(bar))))
        return drops

    def plan_pairs(self):
        for half in HALVES:
            geometry, lines = self.pair_geometry(half)
            first, second = (self.netlist[name] for name in PAIRS[half])
            array = [x for net in (first["s"], first["d"], second["d"]) for x, _ in geometry[net]]
            self.pairs[half] = {
                "geometry": geometry,
                "dummies": [(HALVES[half]["rail"], x, offset) for x, offset in geometry[HALVES[half]["rail"]]],
                "array": (min(array), max(array)),
                "lines": lines,
                "height": micron(first["w"]) / int(first["ng"]),
            }

    # planning -----------------------------------------------------------------

    def presences(self, stubs, clocks):
        found = {}

        def add(presence):
            found.setdefault(presence.net, []).append(presence)

        for key, pins in self.pins.items():
            for net in sorted({pin[0] for pin in pins}):
                xs = [(pin[1] + pin[2]) / 2 for pin in pins if pin[0] == net]
                add(Presence(net, key, "track", COLUMN_RANGE, channel=key, hint=sum(xs) / len(xs)))
        for (half, row), members in self.rows.items():
            for device in members:
                if isinstance(device, Stack):
                    for net, metal, x0, x1, _ in device.landings():
                        add(Presence(net, f"{half}:row_{row}", f"m{metal}", (x0, x1)))
        for half in HALVES:
            first, second = (self.netlist[name] for name in PAIRS[half])
            for net in (first["s"], first["d"], second["d"]):
                x0, x1, _ = self.pairs[half]["lines"][net]
                add(Presence(net, f"{half}:pair", "m2", (x0 + 0.15, x1 - 0.15)))
        add(Presence("inp", "inp", "m2", (0.0, SLICE_WIDTH)))
        add(Presence("inn", "inn", "m2", (INN_INSET + 0.2, SLICE_WIDTH - INN_INSET - 0.2)))
        for net, x in stubs.items():
            add(Presence(net, "top", "top", (x, x)))
        for net in clocks:
            add(Presence(net, "top", "top", COLUMN_RANGE))
        rails = {"vss": [Presence("vss", "n:rail_A", "m1", (0.0, SLICE_WIDTH)),
                         Presence("vss", "n:rail_C", "m1", (0.0, SLICE_WIDTH))],
                 "vdd": [Presence("vdd", "p:rail_A", "m1", (0.0, SLICE_WIDTH)),
                         Presence("vdd", "p:rail_C", "m1", (0.0, SLICE_WIDTH))]}
        return found, rails

    def plan(self, stubs, blocks, clocks=("clk",)):
        """Pins, Metal3 columns and channels. stubs maps a net to the column that the back end
        brings down to the region's top, blocks are other Metal3 columns there as (net, x)."""
        self.plan_pairs()
        self.pins = self.channel_pins()
        found, rails = self.presences(stubs, clocks)
        router = Columns()
        for net, x in stubs.items():
            router.block(net, x, LEVEL["n:J_C"], LEVEL["top"])
        for net, x in blocks:
            router.block(net, x, LEVEL["top"], LEVEL["top"])
        for x in (SLICE_WIDTH / 2 - TWIST, SLICE_WIDTH / 2 + TWIST):
            router.block("inp", x, LEVEL["inp"], LEVEL["inn"])
            for key in TWISTED_IN:
                router.block("inp", x, LEVEL[key], LEVEL[key])

        # the drain bridge of each pair lies beside the tail's own column
        for half in HALVES:
            tail = self.netlist[PAIRS[half][0]]["s"]
            router.block(tail, SLICE_WIDTH / 2, LEVEL[f"{half}:pair"], LEVEL[f"{half}:pair"])
        chains = {net: router.chain(presences, rails.get(net)) for net, presences in found.items()}
        partner = {a: b for a, b in MATCHED}
        partner.update({b: a for a, b in MATCHED})

        # The narrowest pieces go first, then the longest chains. The stubs'
        # own columns are blocked already, so their top ends do not count.
        def priority(net):
            chain = chains[net]
            widths = [p.x_range[1] - p.x_range[0] for p in chain if p.kind != "top"] or [0.0]
            return (min(widths), -(chain[-1].level - chain[0].level), net)

        done = set()
        for net in sorted((n for n in chains if len(chains[n]) > 1), key=priority):
            if net in done:
                continue
            other = partner.get(net)
            mine, theirs = chains[net], chains.get(other, [])
            if net in SHARED:
                router.route(net, mine, (net, mine))
                done.add(net)
            elif other and [p.level for p in mine] == [p.level for p in theirs]:
                first = net if net in dict(MATCHED) else other
                second = other if first == net else net
                router.route(first, chains[first], (second, chains[second]))
                done |= {first, second}
            else:
                router.route(net, mine)
                done.add(net)
        self.router = router

        landings = {key: {} for key in self.pins}
        for net, x, lower, upper in router.segments:
            for end in (lower, upper):
                if end.kind == "track":
                    landings[end.channel].setdefault(net, []).append(x)
        self.channels = {key: (Channel(pins, landings[key], THROUGH.get(key, ()), matched=MATCHED,
                                       twisted=[pair for pair in TWISTED if any(pin[0] == pair[0] for pin in pins)],
                                       pitch=TRACK_PITCH)
                               if pins or landings[key] else None)
                         for key, pins in self.pins.items()}
        self.clock_columns = sorted((net, x) for net, x, _, upper in router.segments
                                    if net in clocks and upper.kind == "top")
        return self.clock_columns

    # heights ------------------------------------------------------------------

    def channel_height(self, name):
        """Height of a mirrored channel pair from first to last track, or None if both are empty."""
        heights = [self.channels[f"{half}:{name}"].height for half in HALVES if self.channels[f"{half}:{name}"]]
        return max(heights) if heights else None

    def row_height(self, row):
        return max(d.w for half in HALVES for d in self.rows[(half, row)])

    def stack(self):
        """Distances from the axis: channel spans, row edges and rails, the same in both halves."""
        spans, rows, rails = {}, {}, {}
        pair_height = max(self.pairs[half]["height"] for half in HALVES)
        d = PAIR_GAP + pair_height + ROW_CLEAR

        def channel(name, start, clear):
            height = self.channel_height(name)
            if height is None:
                return None
            spans[name] = (start + clear, start + clear + height)
            return start + 2 * clear + height

        d = channel("C1", d - ROW_CLEAR, ROW_CLEAR)
        rows["A"] = (d, d + self.row_height("A"))          # gate edge, rail-side edge
        d = rows["A"][1]
        d = channel("J_A", d, SIDE_CLEAR) or d + RAIL_GAP
        rails["A"] = d
        d += RAIL
        d = channel("J_B", d, SIDE_CLEAR) or d + RAIL_GAP
        rows["B"] = (d + self.row_height("B"), d)
        d = rows["B"][0]
        d = channel("C2", d, ROW_CLEAR)
        rows["C"] = (d, d + self.row_height("C"))
        d = rows["C"][1]
        d = channel("J_C", d, SIDE_CLEAR) or d + RAIL_GAP
        rails["C"] = d
        return spans, rows, rails, d + RAIL

    # drawing ------------------------------------------------------------------

    def draw(self):
        """Draws the region with its bottom rail at y = 0. Returns the rails by name and the
        height of the region's top (the near edge of the vss rail under the back end)."""
        drawing = self.drawing
        spans, rows, rails, total = self.stack()
        axis = total
        self.axis = axis

        def y_of(half, d):
            return axis + HALVES[half]["sign"] * d

        # rails
        boxes = {}
        for half in HALVES:
            sign = HALVES[half]["sign"]
            for name, near in rails.items():
                low = y_of(half, near) if sign > 0 else y_of(half, near + RAIL)
                bottom = half == "p" and name == "C"
                boxes[f"{half}:rail_{name}"] = draw_rail(drawing, low, HALVES[half]["rail"], well=half == "p",
                                                         tie=0.3 if bottom else 0.4)

        # channels
        for key, channel in self.channels.items():
            if channel is None:
                continue
            half, name = key.split(":")
            first, last = spans[name]
            channel.y0 = y_of(half, first) if HALVES[half]["sign"] > 0 else y_of(half, last)

        # rows
        for (half, row), members in self.rows.items():
            gate_edge, rail_edge = rows[row]
            base = y_of(half, rail_edge)
            rail_box = boxes[f"{half}:rail_{'A' if row in 'AB' else 'C'}"]
            near = rail_box.bottom if rail_box.center().y > base else rail_box.top
            depth = abs(near - base) + 0.1
            rail = HALVES[half]["rail"]
            for device in members:
                if isinstance(device, Stack):
                    device.place(base, depth)
                    continue
                device.place(base)
                device.draw_gate_contact()
                for terminal in ("s", "d"):
                    if device.nets[terminal] == rail:
                        device.rail_side(terminal, -depth)
            if half == "p":
                away = 1 if gates_up(half, row) else -1
                left = min(d.x for d in members) - 0.18
                right = max(d.x + d.active_width for d in members) + 0.18
                drawing.rect("pSD.drawing", box(left, base - away * 0.3, right,
                                                y_of(half, gate_edge) + away * 0.3))

        # pairs and input lines
        lines = self.draw_input_lines(axis)
        for half in HALVES:
            self.draw_pair(half, y_of(half, PAIR_GAP), lines)
        drawing.rect("NWell.drawing", box(0.0, 0.0, SLICE_WIDTH, y_of("p", PAIR_GAP) + 0.31))

        # channels and columns
        pins = self.channel_pins()
        for key, channel in self.channels.items():
            if channel is not None:
                channel.draw(drawing, pins[key])
        self.draw_columns(lines, boxes)
        self.lines = lines
        self.ports["clkb"] = box(0.0, self.channels["n:C1"].y("clkb") - TRACK_WIDTH / 2, SLICE_WIDTH,
                                 self.channels["n:C1"].y("clkb") + TRACK_WIDTH / 2)
        return boxes, boxes["n:rail_C"].bottom

    def draw_input_lines(self, axis):
        """inp and inn change places at the centre line, so that each runs half its length
        beside either pair. Returns each net's line in the left and right half."""
        drawing = self.drawing
        middle = SLICE_WIDTH / 2
        left, right = middle - TWIST, middle + TWIST
        end = VIA / 2 + VIA_END
        upper = axis + LINE_OFFSET
        lower = axis - LINE_OFFSET

        def line(x0, x1, y):
            return box(x0, y - LINE_HALF, x1, y + LINE_HALF)

        lines = {"inp": {"left": line(0.0, left + end, upper), "right": line(right - end, SLICE_WIDTH, lower)},
                 "inn": {"left": line(INN_INSET, left + end, lower),
                         "right": line(right - end, SLICE_WIDTH - INN_INSET, upper)}}
        for net, halves in lines.items():
            for shape in halves.values():
                drawing.rect("Metal2.drawing", shape, net)

        # inp meets the slice sides on the axis, so that it abuts
        tab = INP_TAB
        self.ports = {"inp": box(0.0, axis - LINE_HALF, tab, upper + LINE_HALF),
                      "inn": lines["inn"]["left"]}
        drawing.rect("Metal2.drawing", self.ports["inp"], "inp")
        drawing.rect("Metal2.drawing", box(SLICE_WIDTH - tab, lower - LINE_HALF, SLICE_WIDTH, axis + LINE_HALF), "inp")

        # crossover, inp on Metal3 and inn on Metal1
        drawing.via("inp", left, upper, 2, 3)
        drawing.via("inp", right, lower, 2, 3)
        drawing.wire("inp", 3, [(left, upper), (left, lower), (right, lower)], 2 * end)
        drawing.via("inn", left, lower, 1, 2)
        drawing.via("inn", right, upper, 1, 2)
        drawing.wire("inn", 1, [(left, lower), (right, lower), (right, upper)], 2 * end)
        return lines

    def draw_pair(self, half, base, lines):
        drawing = self.drawing
        first, second = (self.netlist[name] for name in PAIRS[half])
        sign = HALVES[half]["sign"]
        self.pairs[half]["base"] = base
        reach, _, (gates, bar_y) = place_pair_common_centroid(drawing, first, second, self.pair_left(half), base,
                                                              HALVES[half]["rail"], sign > 0, PAIR_REACH)
        # every gate bar drops on Metal1 onto its net's line in its half,
        # the near line on one side and across the other net on the far side
        for net, side, x, own in self.drop_points(half, gates):
            if abs(x - own) > 0.4:
                raise RuntimeError(f"{net}: the gate drop at x = {x:.3f} lies too far from its bar")
            if x != own:
                drawing.wire(net, 1, [(min(x, own), bar_y), (max(x, own), bar_y)], 0.26)
            line_y = lines[net][side].center().y
            drawing.rect("Metal1.drawing", box(x - 0.13, bar_y, x + 0.13, line_y - sign * (VIA / 2 + 0.05)), net)
            drawing.via(net, x, line_y, 1, 2)
        self.pairs[half]["reach"] = reach

    def presence_y(self, presence, lines, boxes):
        level = LEVELS[presence.level]
        if presence.kind == "track":
            return self.channels[presence.channel].y(presence.net)
        if level in ("inp", "inn"):
            raise RuntimeError(f"{presence.net}: no column lands on the input lines")
        if ":rail_" in level:
            return boxes[level].center().y
        if level == "top":
            return boxes["n:rail_C"].bottom
        half, kind = level.split(":")
        if kind == "pair":
            return self.pairs[half]["base"] + HALVES[half]["sign"] * self.pairs[half]["lines"][presence.net][2]
        for device in self.rows[(half, kind[-1])]:
            if isinstance(device, Stack):
                for net, _, _, _, y in device.landings():
                    if net == presence.net:
                        return y
        raise RuntimeError(f"{presence.net}: no height for a presence at {level}")

    def draw_columns(self, lines, boxes):
        drawing = self.drawing
        for net, x, lower, upper in self.router.segments:
            ys = []
            for end in (lower, upper):
                y = self.presence_y(end, lines, boxes)
                ys.append(y)
                if end.kind == "m1":
                    land(drawing, net, 1, x, y)
                elif end.kind == "m2":
                    land(drawing, net, 2, x, y, bare=True)
            reach = 0.0 if upper.kind == "top" else VIA / 2 + 0.05
            drawing.rect("Metal3.drawing", box(x - COLUMN_WIDTH / 2, min(ys) - VIA / 2 - 0.05,
                                               x + COLUMN_WIDTH / 2, max(ys) + reach), net)
