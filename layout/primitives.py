# ============================================================================
# primitives.py : devices, ties, wires and arrays for the slice layout
# ============================================================================

import contextlib

import klayout.db as db

import kit

# ----------------------------------------------------------------------------
# Construction values (um, kit rule in brackets)
# ----------------------------------------------------------------------------

CONT      = 0.16
VIA       = 0.19
VIA_END   = 0.05       # (V1.c1, V2.c1)
PAD       = VIA + 2 * VIA_END
LINE      = 0.21       # Metal1 strip that holds a Via1
POLY_ENC  = 0.07       # (Cnt.d)
PAD_LIFT  = 0.16       # active edge to the gate's contact pad
BAR       = 0.2        # Metal1 gate bar over the pad's contacts
TRACK     = 0.2        # Metal2 and Metal3 lines (M2.a, M3.a)
TIE       = 0.4        # tie strip's active height
RAIL      = 0.8        # Metal1 rail over a tie strip
WELL_OVER = 0.31       # (NW.c, NW.d)
PSD_OVER  = 0.3        # beyond a pMOS gate end (pSD.i)
DUMMY_GAP = 0.6        # dummy to array

METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
CUTS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def micron(text):
    if not str(text).endswith("u"):
        raise ValueError(f"size {text} is not in um")
    return float(str(text)[:-1])


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    """Top cell with wiring kept by net, drawn through one or two views.

    Inside mirrored(), every shape is drawn as given and again as its mirror
    image about the axis, with its net renamed to its partner.
    """

    def __init__(self, cell_name, axis=0.0):
        kit.load_pcells()
        self.layers = kit.layer_map()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(cell_name)
        self.axis = axis
        self.views = [(db.DTrans(), {})]
        self.pcells = {}
        self.wiring = {}

    def layer(self, name):
        number, datatype = self.layers[name]
        return self.layout.layer(number, datatype)

    @contextlib.contextmanager
    def mirrored(self, partners):
        mirror = db.DTrans(db.DTrans.M90, db.DVector(2 * self.axis, 0))
        saved = self.views
        self.views = [view for trans, names in saved
                      for view in ((trans, names), (mirror * trans, {**names, **partners}))]
        try:
            yield
        finally:
            self.views = saved

    @contextlib.contextmanager
    def flipped(self, y):
        """Local y grows downward from y, so one function draws both halves of a stack."""
        flip = db.DTrans(db.DTrans.M0, db.DVector(0, 2 * y))
        saved = self.views
        self.views = [(trans * flip, names) for trans, names in saved]
        try:
            yield
        finally:
            self.views = saved

    def rect(self, name, shape, net=None):
        for trans, names in self.views:
            placed = trans * shape
            self.top.shapes(self.layer(name)).insert(placed)
            if net and name.split(".")[0] in METALS.values():
                key = (name, names.get(net, net))
                self.wiring.setdefault(key, db.Region()).insert(placed.to_itype(self.layout.dbu))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {kind} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def instance(self, cell, trans):
        for view, _ in self.views:
            self.top.insert(db.DCellInstArray(cell.cell_index(), view * trans))

    def wire(self, net, metal, points, width=TRACK):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{net}: wire on Metal{metal} is not Manhattan")
            self.rect(f"{METALS[metal]}.drawing",
                      box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)

    def via(self, net, x, y, low, high, pads=(PAD, PAD), bottom_pad=True):
        """Via stack from Metal<low> to Metal<high>, with a pad on every level."""
        for level in range(low, high):
            self.rect(f"{CUTS[level]}.drawing", box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        across, up = pads
        for level in range(low if bottom_pad else low + 1, high + 1):
            # a pad passed through alone is drawn long enough for its area rule (Mn.d)
            tall = 0.5 if low < level < high and level > 1 else up
            self.rect(f"{METALS[level]}.drawing", box(x - across / 2, y - tall / 2, x + across / 2, y + tall / 2), net)

    def label(self, metal, text, shape):
        """Pin and label on the pin purpose (Magic's port) and on the text purpose (kit LVS)."""
        self.rect(f"{metal}.pin", shape)
        for trans, _ in self.views:
            centre = (trans * shape).center()
            for purpose in ("pin", "text"):
                self.top.shapes(self.layer(f"{metal}.{purpose}")).insert(db.DText(text, centre.x, centre.y))

    def shorts(self):
        """Pairs of nets whose wiring touches on one metal, with a point where they do."""
        found = []
        keys = sorted(self.wiring)
        for index, (metal, net) in enumerate(keys):
            for other_metal, other in keys[index + 1:]:
                if other_metal != metal:
                    continue
                touch = (self.wiring[(metal, net)].sized(1) & self.wiring[(metal, other)].sized(1))
                if not touch.is_empty():
                    centre = touch.bbox().to_dtype(self.layout.dbu).center()
                    found.append((metal.split(".")[0], net, other, round(centre.x, 2), round(centre.y, 2)))
        return found


# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------

class Mos:
    """A PCell transistor whose active area starts at (x, y).

    Its strips are numbered from the left, and nets names the net of every
    strip. Gates are contacted on a poly bar below ('down') or above ('up').
    """

    def __init__(self, drawing, kind, w, l, ng, x, y, nets, gate):
        self.drawing = drawing
        self.kind = kind
        self.ng = int(ng)
        self.w = micron(w) / self.ng
        self.x, self.y = x, y
        cell = drawing.pcell(kind, w=w, l=l, ng=str(self.ng))
        dbu = drawing.layout.dbu
        metal = [s.bbox() for s in cell.shapes(drawing.layer("Metal1.drawing")).each()]
        strips = sorted({(shape.left * dbu, shape.right * dbu) for shape in metal})
        polys = sorted({(s.bbox().left * dbu, s.bbox().right * dbu)
                        for s in cell.shapes(drawing.layer("GatPoly.drawing")).each()})
        self.strip_y = (y + min(shape.bottom for shape in metal) * dbu, y + max(shape.top for shape in metal) * dbu)
        if len(strips) != self.ng + 1 or len(polys) != self.ng or len(nets) != self.ng + 1:
            raise ValueError(f"{kind} w={w} ng={ng}: {len(strips)} strips for {len(nets)} nets")
        active = cell.bbox_per_layer(drawing.layer("Activ.drawing"))
        self.width = active.width() * dbu
        self.height = active.height() * dbu
        self.strips = [x + (left + right) / 2 for left, right in strips]
        self.polys = [(x + left, x + right) for left, right in polys]
        self.nets = list(nets)
        self.gate_net = gate
        drawing.instance(cell, db.DTrans(x, y))

    @property
    def top(self):
        return self.y + self.height

    def edge(self, side):
        return self.top if side == "up" else self.y

    def gate(self, side="down", shift=0):
        """Poly bar joining every finger beyond one edge, with a Metal1 bar; returns its y and x extent.

        A single finger's pad can be shifted over the strip on side shift
        (-1 or 1), so that the other strip passes the pad on Metal1.
        """
        offset = shift * (self.strips[1] - self.strips[0]) / 2 if self.ng == 1 else 0.0
        return gate_bar(self.drawing, self.polys, self.edge(side), side, self.gate_net, offset)

    def tap(self, index, y, up=2):
        """Via stack from strip index up to Metal<up> at height y."""
        x = self.strips[index]
        net = self.nets[index]
        tap(self.drawing, net, x, y, up)
        return x

    def strips_of(self, net):
        return [index for index, name in enumerate(self.nets) if name == net]


def gate_bar(drawing, polys, edge, side, net, offset=0.0):
    away = 1 if side == "up" else -1
    near = edge + away * PAD_LIFT
    far = near + away * (CONT + 2 * POLY_ENC)
    middle = (near + far) / 2
    centres = [(left + right) / 2 + offset for left, right in polys]
    left = min(polys[0][0], centres[0] - CONT / 2 - POLY_ENC)
    right = max(polys[-1][1], centres[-1] + CONT / 2 + POLY_ENC)
    for a, b in polys:
        drawing.rect("GatPoly.drawing", box(a, edge, b, near))
    drawing.rect("GatPoly.drawing", box(left, near, right, far))
    for centre in centres:
        drawing.rect("Cont.drawing", box(centre - CONT / 2, middle - CONT / 2, centre + CONT / 2, middle + CONT / 2))
    # 0.3 by 0.3 at least for the Metal1 area rule (M1.d)
    drawing.rect("Metal1.drawing", box(centres[0] - 0.15, middle - away * BAR / 2, centres[-1] + 0.15,
                                       middle + away * (BAR / 2 + 0.1)), net)
    return middle, (centres[0] - 0.15, centres[-1] + 0.15)


# ----------------------------------------------------------------------------
# Ties, rails and wells
# ----------------------------------------------------------------------------

def tie_row(drawing, x0, x1, y, net, well):
    """Tie strip with a Metal1 rail of height RAIL centred on y: ntap in a well, else ptap."""
    drawing.rect("Activ.drawing", box(x0, y - TIE / 2, x1, y + TIE / 2))
    if well:
        drawing.rect("NWell.drawing", box(x0 - 0.24, y - TIE / 2 - 0.24, x1 + 0.24, y + TIE / 2 + 0.24))
    else:
        drawing.rect("pSD.drawing", box(x0 - 0.03, y - 0.3, x1 + 0.03, y + 0.3))
    pitch = CONT + 0.24
    count = int((x1 - x0 - 0.14 - CONT) / pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        x = start + index * pitch
        drawing.rect("Cont.drawing", box(x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2))
    rail = box(x0 - 0.07, y - RAIL / 2, x1 + 0.07, y + RAIL / 2)
    drawing.rect("Metal1.drawing", rail, net)
    return rail


def crossing(drawing, a, b, centre, high, low, a_left, a_right, b_left, b_right):
    """Two Metal2 lines that change heights at the centre: a from high on the left to low on the
    right over a Metal3 bridge, b from low to high on a Metal2 step."""
    swap, half = 0.5, PAD / 2
    drawing.rect("Metal2.drawing", box(a_left, high - half, centre - swap + PAD / 2, high + half), a)
    drawing.rect("Metal2.drawing", box(centre + swap - PAD / 2, low - half, a_right, low + half), a)
    drawing.via(a, centre - swap, high, 2, 3)
    drawing.via(a, centre + swap, low, 2, 3)
    drawing.wire(a, 3, [(centre - swap, high), (centre + swap, high), (centre + swap, low)])
    drawing.rect("Metal2.drawing", box(b_left, low - half, centre + half, low + half), b)
    drawing.rect("Metal2.drawing", box(centre - half, min(low, high), centre + half, max(low, high)), b)
    drawing.rect("Metal2.drawing", box(centre - half, high - half, b_right, high + half), b)


def tap(drawing, net, x, y, up=2):
    """Metal1 pad on a strip at (x, y) with a via stack up to Metal<up>."""
    drawing.rect("Metal1.drawing", box(x - LINE / 2, y - PAD / 2, x + LINE / 2, y + PAD / 2), net)
    drawing.via(net, x, y, 1, up, bottom_pad=False)


def cap(drawing, cell, x, y, plus, minus, side, bottom):
    """MIM capacitor with its lower left MIM corner at (x, y), both plates brought down to Metal3.

    The top plate leaves on a TopMetal1 strap to side (+1 right, -1 left),
    the bottom plate through the Metal5 margin below the MIM at x = bottom.
    Returns the Metal3 landings of plus and minus.
    """
    size = cell.dbbox().width() - 1.2
    drawing.instance(cell, db.DTrans(x, y))
    middle = y + size / 2
    near = x + size + 0.6 if side > 0 else x - 0.6
    landing = near + side * 1.2
    strap = (x + size / 2, landing + side * 0.65)
    drawing.rect("TopMetal1.drawing", box(strap[0], middle - 0.82, strap[1], middle + 0.82), plus)
    drawing.rect("TopVia1.drawing", box(landing - 0.21, middle - 0.21, landing + 0.21, middle + 0.21))
    drawing.rect("Metal5.drawing", box(landing - 0.31, middle - 0.31, landing + 0.31, middle + 0.31), plus)
    drawing.via(plus, landing, middle, 3, 5)
    for level in (3, 4):
        drawing.rect(f"Metal{level}.drawing", box(landing - PAD / 2, middle - 0.3, landing + PAD / 2, middle + 0.3), plus)
    if not x - 0.3 <= bottom <= x + size + 0.3:
        raise ValueError(f"the bottom plate's via at x {bottom} lies outside the plate")
    corner = (bottom, y - 0.3)
    drawing.via(minus, corner[0], corner[1], 3, 5)
    for level in (3, 4):
        drawing.rect(f"Metal{level}.drawing", box(bottom - PAD / 2, corner[1] - 0.3, bottom + PAD / 2, corner[1] + 0.3),
                     minus)
    return (landing, middle), corner


def p_region(drawing, x0, y0, x1, y1):
    """NWell and pSD over the pMOS active areas in the box, with their enclosures."""
    drawing.rect("NWell.drawing", box(x0 - WELL_OVER, y0 - WELL_OVER, x1 + WELL_OVER, y1 + WELL_OVER))
    drawing.rect("pSD.drawing", box(x0 - 0.18, y0 - PSD_OVER, x1 + 0.18, y1 + PSD_OVER))


# ----------------------------------------------------------------------------
# Common-centroid pair with its cascodes
# ----------------------------------------------------------------------------
# The array lies in local y above y, its gates contacted below, facing the
# input lines. The cascode row sits directly above the drain strips.

def active_width(drawing, kind, w, l, ng):
    cell = drawing.pcell(kind, w=w, l=l, ng=str(ng))
    return cell.bbox_per_layer(drawing.layer("Activ.drawing")).width() * drawing.layout.dbu


def centroid_order(fingers):
    quarter = fingers // 2
    return ["a"] * quarter + ["b"] * fingers + ["a"] * quarter


def centroid_pair(drawing, kind, pair, centre, y, rail, b_stub):
    """Draws the pair A A B B B B A A (or A B B A) between shorted dummies, with each
    device's drain strips joined on a Metal2 line across the whole array.

    pair maps 'a' and 'b' to netlist entries. Strips between fingers of the
    two devices carry the common source. The gate bars of b are reached at
    their b_stub end ('inner' or 'outer'), those of a at their middle.
    Returns the pins that the routes need, the drain lines' heights and the
    array's extent.
    """
    a, b = pair["a"], pair["b"]
    fingers = int(a["ng"])
    if fingers % 2 or b["ng"] != a["ng"] or (a["w"], a["l"], a["s"]) != (b["w"], b["l"], b["s"]):
        raise ValueError("a common-centroid pair needs matched devices with a common source and an even ng")
    order = centroid_order(fingers)
    per = micron(a["w"]) / fingers
    if per < 1.5:
        raise ValueError("the pair's fingers are too narrow for its three lines")
    total = f"{per * 2 * fingers:.3f}u"
    width = active_width(drawing, kind, total, a["l"], 2 * fingers)
    x = centre - width / 2
    parity = next(index for index in range(1, 2 * fingers) if order[index - 1] != order[index]) % 2
    strip_nets = [a["s"] if index % 2 == parity else pair[order[min(index, 2 * fingers - 1)]]["d"]
                  for index in range(2 * fingers + 1)]
    array = Mos(drawing, kind, total, a["l"], 2 * fingers, x, y, strip_nets, None)
    pins = [("strip", a["s"], array.strips[index], y, array.top, None) for index in array.strips_of(a["s"])]

    # dummies on the rail, gate, source and drain under one Metal1 plate
    dummy_width = active_width(drawing, kind, f"{per:.3f}u", a["l"], 1)
    for left in (x - DUMMY_GAP - dummy_width, x + width + DUMMY_GAP):
        dummy = Mos(drawing, kind, f"{per:.3f}u", a["l"], 1, left, y, [rail, rail], rail)
        bar, span = dummy.gate("down")
        drawing.rect("Metal1.drawing", box(dummy.strips[0] - 0.08, bar, dummy.strips[1] + 0.08, dummy.top), rail)
        pins.append(("bar", rail, (dummy.strips[0] + dummy.strips[1]) / 2, bar, bar, span))

    # one gate bar for every run of fingers of one device
    runs = []
    for index, span in enumerate(array.polys):
        if runs and runs[-1][0] == order[index] and (index != fingers):
            runs[-1][1].append(span)
        else:
            runs.append((order[index], [span]))
    for side, spans in runs:
        bar, span = gate_bar(drawing, spans, y, "down", pair[side]["g"])
        ends = sorted([(spans[0][0] + spans[0][1]) / 2, (spans[-1][0] + spans[-1][1]) / 2],
                      key=lambda end: abs(end - centre))
        stub = sum(ends) / 2 if side == "a" else ends[0] if b_stub == "inner" else ends[1]
        pins.append(("bar", pair[side]["g"], stub, bar, bar, span))

    # drain lines of equal length across the array, a below the source line and b above
    lines = {"a": y + per / 2 - 0.5, "b": y + per / 2 + 0.5}
    drains = [index for index, net in enumerate(strip_nets) if net != a["s"]]
    for index in drains:
        array.tap(index, lines["a" if strip_nets[index] == a["d"] else "b"])
    extent = (array.strips[drains[0]] - PAD / 2, array.strips[drains[-1]] + PAD / 2)
    for side, height in lines.items():
        drawing.rect("Metal2.drawing", box(extent[0], height - TRACK / 2, extent[1], height + TRACK / 2),
                     pair[side]["d"])
    counts = {side: order.count(side) for side in "ab"}
    return {"pins": pins, "top": y + per, "lines": lines,
            "extent": (x - DUMMY_GAP - dummy_width, x + width + DUMMY_GAP + dummy_width),
            "drawn": {side: (per * counts[side], a["l"], counts[side]) for side in "ab"}, "order": order}
