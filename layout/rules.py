# ============================================================================
# rules.py : latch-up tie distance and wide-metal spacing on a GDS
# ============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

# ----------------------------------------------------------------------------
# Rule values (um)
# ----------------------------------------------------------------------------

TIE_REACH = 20.0       # LU.b

# name, layer, space, line wider than, parallel run above
WIDE_SPACING = [
    ("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.00, 10.0),
    ("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    ("M2.f",   "Metal2",    0.60, 10.00, 10.0),
    ("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    ("M3.f",   "Metal3",    0.60, 10.00, 10.0),
    ("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    ("M4.f",   "Metal4",    0.60, 10.00, 10.0),
    ("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    ("M5.f",   "Metal5",    0.60, 10.00, 10.0),
    ("TM2.bR", "TopMetal2", 5.00,  5.00, 50.0),
]

CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def read(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not readable as a layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


class Layers:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.map = kit.layer_map()

    def region(self, name):
        number, datatype = self.map[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu):
    """Polygon inscribed in a circle, so that the reach is never overstated."""
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(int(math.floor(radius / dbu * math.cos(angle))),
                               int(math.floor(radius / dbu * math.sin(angle)))))
    return db.Polygon(points)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie_distance(layers):
    """N+ areas outside the well, or parts of them, farther than TIE_REACH from a substrate tie."""
    activ = layers.region("Activ.drawing")
    nwell = layers.region("NWell.drawing")
    psd = layers.region("pSD.drawing")
    nsd = layers.region("nSD.drawing")
    contacts = layers.region("Cont.drawing") & layers.region("Metal1.drawing")

    n_plus = ((activ - psd) | (activ & nsd)) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if ties.is_empty():
        return n_plus
    reach = db.Region()
    shape = circle(TIE_REACH, layers.layout.dbu)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(shape, True))
    return (n_plus - reach.merged()).merged()


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_spacing(layers, metal, space, width, run):
    """Edge pairs closer than space beside a line wider than width over a parallel run above run."""
    dbu = layers.layout.dbu
    drawn = layers.region(f"{metal}.drawing")
    half = int(round(width / 2 / dbu))
    wide = drawn.sized(-half).sized(half) & drawn
    if wide.is_empty():
        return db.EdgePairs()
    return drawn.separation_check(wide, int(round(space / dbu)), False, db.Region.Euclidian,
                                  None, int(round(run / dbu)) + 1, None)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def check(path, cell_name=None):
    """Rule name to violation count."""
    layout, cell = read(path, cell_name)
    layers = Layers(layout, cell)
    counts = {"LU.b": tie_distance(layers).count()}
    for name, metal, space, width, run in WIDE_SPACING:
        counts[name] = wide_spacing(layers, metal, space, width, run).count()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    options = parser.parse_args(argv)
    try:
        counts = check(options.gds, options.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name:8s} {count}")
    failed = sum(counts.values())
    print(f"rules: {failed} violation(s)" if failed else "rules: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
