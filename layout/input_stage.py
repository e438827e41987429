# ============================================================================
# input_stage.py : input-region helpers and floorplan of the slice
# ============================================================================

from lovaq_comparator import (CONT, LINE, PAD_LIFT, POLY_ENC, RAIL, RAIL_GAP, SLICE_WIDTH, TRACK_WIDTH,
                              VIA, VIA_END, VSS_STRAP, box, db, micron)

LANDING_PAD  = VIA + 2 * VIA_END  # square Metal1 and Metal2 pad under a Via1 or Via2
COLUMN_WIDTH = 0.22
MIN_FINGER   = 1.0                # narrowest finger with separate source and drain lines
RPPD_WIDTH   = "0.5u"
RPPD_PITCH   = 1.4                # folded resistor segments, centre to centre

# ----------------------------------------------------------------------------
# Input region floorplan (um, slice coordinates)
# ----------------------------------------------------------------------------
# The nMOS preamplifier sits above the inp and inn lines, against the vss
# rail of the back end, and the pMOS preamplifier is its mirror image below
# them, in an n-well over the bottom rail, which becomes vdd. Each half has
# a pair row next to the lines, a row of tails, bias, clamps, switches and
# second stage against its rail, and a band of Metal2 lanes between them.
# Nets cross rows and halves on Metal3 columns.

INPUT_LOW     = RAIL
INPUT_HIGH    = RAIL + 20.0
AXIS          = (INPUT_LOW + INPUT_HIGH) / 2   # mirror line between inp and inn
PAIR_GAP      = 1.4                            # axis to the pair's active edge
LANE_PITCH    = 0.45
LANE_CLEAR    = 0.35                           # landing pad edge to a lane's centre
VDD_STRAP     = (SLICE_WIDTH - VSS_STRAP[1], SLICE_WIDTH - VSS_STRAP[0])
PAIR_REACH    = 2.6                            # outer drain line beyond the pair's array
CLOCK_COLUMNS = {"clk": 8.9, "clkb": 20.9}     # clear of the stubs and of x 14 and 16

# rail (also the net of the pair's dummies), side (+1 above the axis), devices
HALVES = {
    "n": {"rail": "vss", "side":  1, "type": "nmos"},
    "p": {"rail": "vdd", "side": -1, "type": "pmos"},
}


def half_frame(half):
    """Active-edge heights of a half: the pair's near edge and the rail row's edge."""
    side = HALVES[half]["side"]
    pair_base = AXIS + side * PAIR_GAP
    rail_edge = INPUT_HIGH + 0.2 if side > 0 else INPUT_LOW
    rail_base = rail_edge - side * RAIL_GAP
    return pair_base, rail_base


def lane_ys(half, pair_reach, rail_reach):
    """Metal2 lanes of a half between the pair row's far side and the rail row's gate side."""
    side = HALVES[half]["side"]
    pair_base, rail_base = half_frame(half)
    start = pair_base + side * (pair_reach + LANE_CLEAR)
    stop = rail_base - side * (rail_reach + LANE_CLEAR)
    count = int(abs(stop - start) / LANE_PITCH + 1e-6) + 1 if side * (stop - start) >= 0 else 0
    return [start + side * index * LANE_PITCH for index in range(count)]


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


def column(drawing, net, x, pieces, reach=(), lanes=()):
    """Metal3 column at x landing on every piece that spans x, and running on to the heights in reach.

    A Via2 on a lane (a Metal2 piece at one of the heights in lanes) gets no pad of its own.
    """
    ys = list(reach)
    for metal, x0, x1, y in pieces:
        if not x0 - 1e-6 <= x <= x1 + 1e-6:
            raise ValueError(f"{net}: column at {x:.2f} misses the piece {x0:.2f} to {x1:.2f} at {y:.2f}")
        land(drawing, net, metal, x, y, bare=metal == 2 and any(abs(y - lane_y) < 1e-6 for lane_y in lanes))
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
    # the bar spans the whole device, so that a gate column and a drain
    # column fit side by side over one finger
    bar0 = x - 0.1
    bar1 = x + width + 0.1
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


# ----------------------------------------------------------------------------
# Column and lane router
# ----------------------------------------------------------------------------

COLUMN_SPACE = 0.52   # between columns of two nets, pad to pad (M3.b)
LANE_SPACE   = 0.8    # between two nets' lanes on one line
COLUMN_STEP  = 0.01


class Router:
    """Greedy Metal3 columns over each net's landings, joined by one Metal2 lane a net."""

    def __init__(self, drawing, lanes, x_range=(1.6, SLICE_WIDTH - 1.6)):
        self.drawing = drawing
        self.lane_ys = lanes
        self.x_range = x_range
        self.columns = []      # (net, x, y0, y1)
        self.lanes = []        # (net, y, x0, x1)

    def block(self, net, x, y0, y1):
        self.columns.append((net, x, min(y0, y1), max(y0, y1)))

    def column_free(self, net, x, y0, y1):
        if not self.x_range[0] <= x <= self.x_range[1]:
            return False
        margin = LANDING_PAD + 0.22
        # columns of one net either share x or keep the same space as two nets'
        return all((other == net and abs(x - cx) < 1e-6) or abs(x - cx) >= COLUMN_SPACE - 1e-6
                   or y1 + margin <= c0 or c1 + margin <= y0
                   for other, cx, c0, c1 in self.columns)

    def lane_free(self, net, y, x0, x1):
        return all(other == net or abs(y - ly) > 0.3 or x1 + LANE_SPACE <= l0 or l1 + LANE_SPACE <= x0
                   for other, ly, l0, l1 in self.lanes)

    def candidates(self, x0, x1, near=(), prefer=None):
        """Spots over a piece, nearest first to the net's own columns, or else to its ends.

        The ends come first because the middle of a common-centroid pair
        holds the source and the inner device's drain and gates.
        """
        count = int((x1 - x0) / COLUMN_STEP) + 1
        spots = [round(x0 + index * COLUMN_STEP, 3) for index in range(count)] + [round(x1, 3)]
        targets = list(near) or {"left": [x0], "right": [x1]}.get(prefer, [x0, x1])
        return sorted(set(spots), key=lambda x: min(abs(x - target) for target in targets))

    def route(self, net, pieces, fixed=(), wide=(), lanes=None, link=None, prefer=None):
        """Columns over a group of a net's pieces, joined by one lane, and reaching a link piece if given.

        fixed columns are (x, y) reach points, wide pieces are reached by
        the nearest column, lanes limits the lane heights, and link is the
        lane piece of the net's other group. prefer ('left' or 'right') picks the
        end of a piece where a new column is tried first. Returns the lane piece drawn.
        """
        lanes = list(self.lane_ys if lanes is None else lanes)
        mine = {x: [y, y] for x, y in fixed}
        landed = {x: [] for x in mine}
        for piece in sorted(pieces, key=lambda p: p[2] - p[1]):
            _, x0, x1, y = piece
            spots = [x for x in mine if x0 - 1e-6 <= x <= x1 + 1e-6]
            near = list(mine) or (link[1:3] if link and not prefer else ())
            spots += [x for x in self.candidates(x0, x1, near, prefer)
                      if all(abs(x - c) >= COLUMN_SPACE - 1e-6 for c in mine)]
            # a new column must also be free down or up to the nearest lane or line
            targets = lanes + [p[3] for p in wide]
            nearest = min(targets, key=lambda target: abs(target - y)) if targets else y
            for x in spots:
                low, high = mine[x] if x in mine else [min(y, nearest), max(y, nearest)]
                if self.column_free(net, x, min(low, y), max(high, y)):
                    mine[x] = [min(low, y), max(high, y)] if x in mine else [y, y]
                    landed.setdefault(x, []).append(piece)
                    break
            else:
                raise RuntimeError(f"{net}: no free column over {x0:.2f} to {x1:.2f} at {y:.2f}")
        for piece in wide:
            y = piece[3]
            x = min(mine, key=lambda c: min(abs(y - mine[c][0]), abs(y - mine[c][1])))
            low, high = mine[x]
            if not self.column_free(net, x, min(low, y), max(high, y)):
                raise RuntimeError(f"{net}: column at {x:.2f} cannot reach {y:.2f}")
            mine[x] = [min(low, y), max(high, y)]
            landed[x].append((piece[0], x, x, y))

        # The link is reached by a column of the group, or else by a new one
        # from the group's lane. A rail is reached by every column that can,
        # and needs no lane if all can.
        bridge = None
        joined = len(mine) <= 1
        if link:
            _, l0, l1, ly = link
            rail = l1 - l0 >= SLICE_WIDTH - 1e-6
            reached = 0
            for x in sorted(mine, key=lambda c: abs(ly - sum(mine[c]) / 2)):
                if l0 - 1e-6 <= x <= l1 + 1e-6 and self.column_free(net, x, min(mine[x][0], ly),
                                                                      max(mine[x][1], ly)):
                    mine[x] = [min(mine[x][0], ly), max(mine[x][1], ly)]
                    landed[x].append((link[0], x, x, ly))
                    reached += 1
                    if not rail:
                        break
            if not reached:
                bridge = link
            joined = joined or (rail and reached == len(mine))
            # or else the link lane is drawn on to one of the group's columns
            extendable = bridge and any(abs(ly - y) < 1e-6 for y in self.lane_ys)
            for x in sorted(mine, key=lambda c: min(abs(c - l0), abs(c - l1))) if extendable else ():
                x0, x1 = min(l0, x), max(l1, x)
                others = [entry for entry in self.lanes if not (entry[0] == net and abs(entry[1] - ly) < 1e-6)]
                if self.column_free(net, x, min(mine[x][0], ly), max(mine[x][1], ly)) and all(
                        other == net or abs(ly - y) > 0.3 or x1 + LANE_SPACE <= o0 or o1 + LANE_SPACE <= x0
                        for other, y, o0, o1 in others):
                    self.lanes.append((net, ly, x0, x1))
                    lane(self.drawing, net, ly, x0, x1)
                    mine[x] = [min(mine[x][0], ly), max(mine[x][1], ly)]
                    landed[x].append((2, x, x, ly))
                    bridge = None
                    break

        # one lane joins the columns, tried from the nearest
        drawn = None
        if not joined or bridge:
            centre = sum(sum(span) / 2 for span in mine.values()) / len(mine)
            for y in sorted(lanes, key=lambda lane_y: abs(lane_y - centre)):
                if not all(self.column_free(net, x, min(mine[x][0], y), max(mine[x][1], y)) for x in mine):
                    continue
                extra = [None]
                if bridge:
                    extra = [x for x in self.candidates(bridge[1], bridge[2], mine)
                             if all(abs(x - c) >= COLUMN_SPACE - 1e-6 for c in mine)
                             and self.column_free(net, x, min(y, bridge[3]), max(y, bridge[3]))]
                for x_link in extra:
                    xs = sorted(list(mine) + ([x_link] if x_link is not None else []))
                    if self.lane_free(net, y, xs[0], xs[-1]):
                        break
                else:
                    continue
                if x_link is not None:
                    mine[x_link] = [min(y, bridge[3]), max(y, bridge[3])]
                    landed[x_link] = [(bridge[0], x_link, x_link, bridge[3])]
                self.lanes.append((net, y, xs[0], xs[-1]))
                drawn = lane(self.drawing, net, y, xs[0], xs[-1])
                for x in xs:
                    mine[x] = [min(mine[x][0], y), max(mine[x][1], y)]
                    landed[x].append((2, x, x, y))
                break
            else:
                taken = ", ".join(f"{other} {y:.2f} {x0:.1f}-{x1:.1f}" for other, y, x0, x1 in self.lanes)
                raise RuntimeError(f"{net}: no free lane for columns {sorted(mine)} (lanes: {taken})")
        for x, (low, high) in mine.items():
            self.block(net, x, low, high)
            column(self.drawing, net, x, landed[x], reach=(low, high), lanes=self.lane_ys)
        if drawn is None and len(mine) == 1:
            (x, (low, high)), = mine.items()
            end = low if abs(low - AXIS) < abs(high - AXIS) else high
            drawn = (2, x, x, end)
        return drawn


# ----------------------------------------------------------------------------
# Input region
# ----------------------------------------------------------------------------

def read_resistors(path):
    """rppd instances of the slice's subcircuit: name to ends, bulk and body length."""
    resistors = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].upper().startswith("XR") and fields[4] == "rppd":
                params = dict(field.split("=") for field in fields[5:] if "=" in field)
                if params["w"] != RPPD_WIDTH or params.get("b", "0") != "0":
                    raise ValueError(f"{fields[0]}: only straight rppd of w = {RPPD_WIDTH} are placed")
                resistors[fields[0]] = {"a": fields[1], "b": fields[2], "bulk": fields[3], "l": micron(params["l"])}
    return resistors


def pair_landings(reach, nets_a, nets_b, dummy_net):
    """Landings of a common-centroid pair from the via points that its helper returns."""
    landings = Landings()
    for net, metal in ((nets_a["s"], 2), (nets_a["d"], 2), (nets_b["d"], 2), (nets_a["g"], 1), (nets_b["g"], 1)):
        xs = [x for x, _ in reach[net]]
        landings.add(net, metal, min(xs), max(xs), reach[net][-1][1])
    for x, y in reach[dummy_net]:
        landings.add(dummy_net, 1, x, x, y)
    return landings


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


def draw_input_region(drawing, netlist_path, placement, order, clock_tracks, stubs, sides=None):
    """Input stage from a placement table, routed on Metal3 columns and Metal2 lanes.

    placement lines are (name, partner, half, row, x, segments): row 'pair'
    or 'rail', x the left edge (None centres the device), the partner
    mirrored about the slice's centre line, and segments the folds of a
    resistor. order lists the nets to route, most constrained first, and
    sides the end of a pair's lines ('left' or 'right') where a net leaves.
    clock_tracks maps clk and clkb to their channel-1 track heights, and
    stubs maps the back end's input nets to their Metal3 columns. Returns
    the x spans of each half's rail row, for the implants.
    """
    from lovaq_comparator import place_pair_common_centroid, read_netlist

    devices = read_netlist(netlist_path)
    resistors = read_resistors(netlist_path)
    check_input_devices(devices)
    landings = Landings()
    rows = {"n": [], "p": []}
    pair_reach = {"n": 0.0, "p": 0.0}    # far reach of each pair row from its near edge
    rail_reach = {"n": 0.0, "p": 0.0}    # gate side of each rail row from its rail edge

    # devices
    for name, partner, half, row, x, segments in placement:
        frame = HALVES[half]
        pair_base, rail_base = half_frame(half)
        up = frame["side"] > 0
        if name in resistors:
            resistor = resistors[name]
            body = resistor["l"] / segments
            y = pair_base + 0.2 if up else pair_base - 0.2 - body
            landings.merge(place_rppd(drawing, resistor["a"], resistor["b"], resistor["l"], segments, x, y))
            pair_reach[half] = max(pair_reach[half], 0.2 + body + 0.55)
            continue
        nets = devices[name]
        if nets["type"] != frame["type"]:
            raise ValueError(f"{name} is a {nets['type']} in the {frame['type']} half")
        if row == "pair":
            left = (SLICE_WIDTH - pair_width(drawing, nets)) / 2 if x is None else x
            reach = place_pair_common_centroid(drawing, nets, devices[partner], left, pair_base, frame["rail"], up)
            got = pair_landings(reach, nets, devices[partner], frame["rail"])
            # an outer drain line is drawn on past the dummy towards its side
            for drain in (nets["d"], devices[partner]["d"]):
                side = (sides or {}).get(drain)
                (metal, x0, x1, y), = got.of(drain)
                if side and x1 - x0 > 1.0:
                    end = x0 - PAIR_REACH if side == "left" else x1 + PAIR_REACH
                    drawing.rect("Metal2.drawing", box(end, y - TRACK_WIDTH / 2, x0 if side == "left" else x1,
                                                       y + TRACK_WIDTH / 2), drain)
                    got.pieces[drain] = [(metal, min(x0, end), max(x1, end), y)]
            landings.merge(got)
            pair_reach[half] = max(pair_reach[half], micron(nets["w"]) / int(nets["ng"]) + 0.66)
            continue
        width = finger_width(drawing, nets)
        rail_reach[half] = max(rail_reach[half], micron(nets["w"]) / int(nets["ng"]) + 0.58)
        left = (SLICE_WIDTH - width) / 2 if x is None else x
        places = [(name, left)] + ([(partner, SLICE_WIDTH - left - width)] if partner else [])
        for instance, at in places:
            got, _ = place_fingers(drawing, instance, devices[instance], at, rail_base, not up, rail=frame["rail"])
            landings.merge(got)
            rows[half].append((at, at + width))

    # clock drops from channel 1
    router = Router(drawing, [y for half in HALVES for y in lane_ys(half, pair_reach[half], rail_reach[half])])
    for net, x in CLOCK_COLUMNS.items():
        column(drawing, net, x, [(2, x, x, clock_tracks[net])], reach=(INPUT_HIGH,))
    fixed = dict(stubs)
    fixed.update(CLOCK_COLUMNS)
    # fixed columns come down at least to the nearest lane
    top_lane = max(router.lane_ys)
    for net, x in fixed.items():
        router.block(net, x, top_lane, INPUT_HIGH + 1.0)
    router.block("vdd", sum(VDD_STRAP) / 2, 0.0, INPUT_HIGH + 1.0)

    # rails and input lines, reached by any column of their net
    wide = {
        "vss": [(1, 0.0, SLICE_WIDTH, INPUT_HIGH + 0.2 + RAIL / 2)],
        "vdd": [(1, 0.0, SLICE_WIDTH, RAIL / 2)],
        "inp": [(2, 0.0, SLICE_WIDTH, AXIS - 0.4)],
        "inn": [(2, 1.8, SLICE_WIDTH - 1.8, AXIS + 0.4)],
    }
    # each half's pieces of a net are joined in that half, and the groups by a link column
    half_lanes = {half: [y for y in router.lane_ys if (y > AXIS) == (HALVES[half]["side"] > 0)] for half in HALVES}
    for net in order:
        pieces = landings.of(net)
        if not pieces:
            raise ValueError(f"{net} has no landing in the input region")
        groups = {half: [p for p in pieces if (p[3] > AXIS) == (HALVES[half]["side"] > 0)] for half in HALVES}
        if net in fixed:
            groups["n"].append(None)
        halves = sorted((half for half in groups if groups[half]), key=lambda half: -len(groups[half]))
        link = None
        for half in halves:
            mine = [p for p in groups[half] if p]
            reach = [(fixed[net], INPUT_HIGH)] if None in groups[half] else ()
            lines = [p for p in wide.get(net, ()) if net in ("inp", "inn")]
            rails = [p for p in wide.get(net, ()) if net not in ("inp", "inn") and (p[3] > AXIS) == (half == "n")]
            drawn = router.route(net, mine, reach, lines, half_lanes[half], rails[0] if rails else
                                 None if net in ("inp", "inn") else link, (sides or {}).get(net))
            link = link or drawn
    missing = set(landings.pieces) - set(order)
    if missing:
        raise ValueError(f"nets left unrouted: {sorted(missing)}")
    return rows
