#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet PNGs from a sign-off run's folders
# ============================================================================
"""Datasheet PNGs from the folders of a sign-off run.

The machine image carries no matplotlib, so the plots are drawn as shapes of a
klayout layout at one micron a pixel and rendered by klayout's own view. Its
only font has capitals alone, so units that a capital would change are spelled
out (MILLIVOLTS, not MV).
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

from lovaq import codes  # noqa: E402
from lovaq.comparator import ComparatorError, load, settled_cycle, supply, vector  # noqa: E402
from lovaq.raw import RawError  # noqa: E402

LSB        = codes.LSB
THRESHOLDS = codes.THRESHOLDS
LEVELS     = THRESHOLDS.size

TRANSFER_PNG  = "lovaq_transfer.png"
LINEARITY_PNG = "lovaq_linearity.png"
KICKBACK_PNG  = "lovaq_kickback.png"
DECISION_PNG  = "lovaq_decision.png"

WIDTH, HEIGHT   = 600, 400
OVERSAMPLING    = 2
BENCH_VDIFF     = 1e-3
FAST_VDIFF      = 100e-3
DECISION_LIMIT  = 1.5
DNL_BOUND       = 0.5

CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold"]
PALETTE      = [0x1f77b4, 0x2ca02c, 0xd62728, 0x9467bd, 0xff7f0e, 0x8c564b, 0x17becf]
BLACK, GREY, LIGHT = 0x000000, 0x888888, 0xe4e4e4
THRESHOLD_MARKERS  = ["square", "circle", "triangle", "diamond"]
OTHER_MARKER       = "dot"

YIELD_FAILED = "yield failed:"
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
POINT_FOLDER = re.compile(r"^(?P<corner>.+?)_vcm_(?P<vcm>[0-9.]+)(?:_vdiff_(?P<vdiff>[0-9.eE+-]+))?$")


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def figures(path):
    """The 'name = value' lines of a bench log, as floats."""
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: figure {match.group(1)} is {value}")
        found[match.group(1)] = value
    return found


def required(found, name, path, hint=""):
    if name not in found:
        raise PlotError(f"{path}: no {name} line{hint}")
    return found[name]


def corner_key(name):
    corner = name.split("_vcm_")[0]
    rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return rank, name


def bench_folders(root, bench):
    parent = root / "spec" / bench
    folders = sorted((path for path in parent.glob("*") if path.is_dir()),
                     key=lambda path: corner_key(path.name)) if parent.is_dir() else []
    if not folders:
        raise PlotError(f"{parent}: no run folders of the {bench} bench")
    return folders


def slice_source(root):
    """Whether the run simulated the extracted slice or its schematic."""
    netlist = root / "netlists" / "lovaq_comparator.spice"
    if not netlist.is_file():
        raise PlotError(f"{netlist}: no comparator netlist, so the slice's source is unknown")
    with open(netlist, errors="replace") as handle:
        first = handle.readline().lower()
    return "extracted" if "extracted" in first else "schematic"


def corner_colours(names):
    ordered = sorted(set(names), key=corner_key)
    return {name: PALETTE[index % len(PALETTE)] for index, name in enumerate(ordered)}


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

@dataclass
class Ramp:
    corner: str
    source: np.ndarray
    code: np.ndarray
    levels: np.ndarray
    model: np.ndarray


def ramp_table(path):
    """Source voltage and code of each conversion from vin_tap_error.csv."""
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = reader.fieldnames or []
        lacking = [name for name in ("source_v", "code", "ideal_code") if name not in columns]
        if lacking:
            raise PlotError(f"{path}: no column {', '.join(lacking)}")
        rows = list(reader)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} conversions")
    try:
        source = np.array([float(row["source_v"]) for row in rows])
        code = np.array([int(row["code"]) for row in rows])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: garbled row") from None
    if not np.all(np.isfinite(source)) or np.any(np.diff(source) <= 0):
        raise PlotError(f"{path}: source voltages do not rise")
    if code.min() < 0 or code.max() >= codes.CODES:
        raise PlotError(f"{path}: codes outside 0 to {codes.CODES - 1}")
    return source, code


def transition_levels(log, found):
    levels = [required(found, f"transition_{k}_v", log, " (transition never reached?)")
              for k in range(1, LEVELS + 1)]
    return np.array(levels)


def model_levels(log, found, levels):
    """The model's transition levels from its errors against the transistors' ones.

    adc_ramp prints each model level as its distance from the transistor level
    of the same ramp (model_transition_k_error_lsb), not from the threshold.
    """
    hint = (", so the model's DNL and INL cannot be drawn; the model has not run here "
            "(--without-model draws the transistor levels alone)")
    errors = [required(found, f"model_transition_{k}_error_lsb", log, hint)
              for k in range(1, LEVELS + 1)]
    return levels + np.array(errors) * LSB


def ramps(root, with_model):
    result = []
    for folder in bench_folders(root, "adc_ramp"):
        source, code = ramp_table(folder / "vin_tap_error.csv")
        log = folder / "command.log"
        found = figures(log)
        levels = transition_levels(log, found)
        model = model_levels(log, found, levels) if with_model else None
        result.append(Ramp(folder.name, source, code, levels, model))
    return result


def linearity(levels):
    """DNL of codes 1 to 14 on the ideal LSB, and each transition's INL against 0.3 V + k LSB."""
    return np.diff(levels) / LSB - 1, (levels - THRESHOLDS) / LSB


def yield_sigmas(root):
    """Pooled sigma of each threshold, in LSB, at every corner a yield run covers,
    and the folders of the yield runs that failed.

    A run whose log reports that the bench failed gives no sigma, and its
    corner is drawn without bars. A log without sigmas and without that line
    is garbled, and fails.
    """
    parent = root / "spec" / "yield"
    if not parent.is_dir():
        return {}, []
    folders = sorted(path for path in parent.glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"{parent}: no run folders of the yield bench")
    pooled, failed = {}, []
    for folder in folders:
        log = folder / "command.log"
        found = figures(log)
        if "sigma_1_mv" not in found and YIELD_FAILED in log.read_text(errors="replace"):
            failed.append(folder.name)
            continue
        sigmas = [required(found, f"sigma_{k}_mv", log) for k in range(1, LEVELS + 1)]
        pooled.setdefault(folder.name.split("_sample_")[0], []).append(np.array(sigmas))
    sigmas = {corner: np.sqrt(np.mean(np.square(draws), axis=0)) * 1e-3 / LSB
              for corner, draws in pooled.items()}
    return sigmas, failed


# ----------------------------------------------------------------------------
# Kickback and decision
# ----------------------------------------------------------------------------

@dataclass
class Kick:
    corner: str
    vcm: float
    peak_mv: float
    time_ns: np.ndarray
    waves: dict


def point_name(folder):
    match = POINT_FOLDER.match(folder.name)
    if not match:
        raise PlotError(f"{folder}: name is not CORNER_vcm_VALUE")
    vdiff = float(match.group("vdiff")) if match.group("vdiff") else BENCH_VDIFF
    return match.group("corner"), float(match.group("vcm")), vdiff


def worst_kick(root):
    peaks = []
    for folder in bench_folders(root, "kickback"):
        log = folder / "post.log"
        peaks.append((required(figures(log), "kickback_mv", log), folder))
    peak, folder = max(peaks, key=lambda pair: pair[0])
    corner, vcm, _ = point_name(folder)
    try:
        data = load(folder / "kickback.raw")
        time = data["time"].real
        start, stop = settled_cycle(time, vector(data, "clk"), supply(data))
        inside = (time >= start) & (time <= stop)
        waves = {name: vector(data, name)[inside] for name in ("inp", "srcp", "inn", "srcn")}
    except (ComparatorError, KeyError) as error:
        raise PlotError(f"{folder}: {error}") from None
    return Kick(corner, vcm, peak, (time[inside] - start) * 1e9, waves)


@dataclass
class Decision:
    corner: str
    vcm: float
    vdiff: float
    time_ns: float


def decisions(root, swept):
    """The slower edge at each point's own input, and the fastest one at 100 mV."""
    points = []
    for folder in bench_folders(root, "decision"):
        corner, vcm, vdiff = point_name(folder)
        log = folder / "post.log"
        found = figures(log)
        points.append(Decision(corner, vcm, vdiff, required(found, "t_decision_ns", log)))
        if not swept:
            points.append(Decision(corner, vcm, FAST_VDIFF, required(found, "t_decision_min_ns", log)))
    return points


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, width=WIDTH, height=HEIGHT):
        self.width, self.height = width, height
        self.layout = db.Layout()
        self.layout.dbu = 0.01
        self.cell = self.layout.create_cell("plot")
        self.layers = {}
        self.font = db.TextGenerator.default_generator()

    def shapes(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.cell.shapes(self.layers[colour])

    def line(self, points, colour, width=1.5, dashed=False):
        points = [(float(x), float(y)) for x, y in points]
        if len(points) < 2:
            return
        for piece in (dashes(points) if dashed else [points]):
            self.shapes(colour).insert(db.DPath([db.DPoint(x, y) for x, y in piece], width,
                                                width / 2, width / 2, True))

    def polygon(self, points, colour):
        self.shapes(colour).insert(db.DPolygon([db.DPoint(float(x), float(y)) for x, y in points]))

    def marker(self, x, y, kind, colour, size=6.0, hollow=False):
        half = size / 2
        if kind == "square":
            outline = [(-half, -half), (half, -half), (half, half), (-half, half)]
        elif kind == "triangle":
            outline = [(-half, -half), (half, -half), (0, half)]
        elif kind == "diamond":
            outline = [(0, -half), (half, 0), (0, half), (-half, 0)]
        else:
            radius = size / 4 if kind == OTHER_MARKER else half
            outline = [(radius * math.cos(step * math.pi / 8), radius * math.sin(step * math.pi / 8))
                       for step in range(16)]
        points = [(x + dx, y + dy) for dx, dy in outline]
        if hollow:
            self.line(points + points[:1], colour, width=1.2)
        else:
            self.polygon(points, colour)

    def text(self, string, x, y, size=11.0, colour=BLACK, align="left", rotated=False):
        """Capitals of height size, x and y at the bottom of the line."""
        region = self.font.text(string.upper(), self.layout.dbu, size / 0.7)
        box = region.bbox()
        shift = {"left": 0, "centre": box.width() // 2, "right": box.width()}[align]
        region.move(-box.left - shift, -box.bottom)
        if rotated:
            region.transform(db.Trans(db.Trans.R90))
        region.move(round(x / self.layout.dbu), round(y / self.layout.dbu))
        self.shapes(colour).insert(region)

    def title(self, string, *captions):
        self.text(string, 12, self.height - 22, size=11)
        for index, caption in enumerate(reversed(captions)):
            self.text(caption, 12, 6 + 11 * index, size=8, colour=0x444444)

    def save(self, path):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.show_layout(self.layout, False)
        view.max_hier()
        view.clear_layers()

        # Later layers are drawn on top, so the grid goes first
        for colour, index in sorted(self.layers.items(), key=lambda item: item[0] != LIGHT):
            info = self.layout.get_info(index)
            properties = lay.LayerProperties()
            properties.source = f"{info.layer}/{info.datatype}@1"
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
            properties.width = 0
            view.insert_layer(view.end_layers(), properties)
        frame = db.DBox(0, 0, self.width, self.height)
        view.zoom_box(frame)
        view.save_image_with_options(str(path), self.width, self.height, 0, OVERSAMPLING, 0, frame,
                                     False)


def dashes(points, on=6.0, off=4.0):
    """A polyline cut into dashes of the given lengths along its arc."""
    pieces, current, drawn, phase = [], [points[0]], True, on
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        position = 0.0
        while length - position > phase:
            position += phase
            point = (x0 + (x1 - x0) * position / length, y0 + (y1 - y0) * position / length)
            if drawn:
                pieces.append(current + [point])
            current, drawn = [point], not drawn
            phase = on if drawn else off
        phase -= length - position
        current.append((x1, y1))
    if drawn and len(current) > 1:
        pieces.append(current)
    return pieces


def nice_ticks(low, high, count=5):
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = min((factor * magnitude for factor in (1, 2, 2.5, 5, 10)), key=lambda s: abs(s - raw))
    first = math.ceil(low / step - 1e-9) * step
    return [round(first + index * step, 10)
            for index in range(int(math.floor((high - first) / step + 1e-9)) + 1)]


def label(value):
    return f"{value:g}"


class Axes:
    def __init__(self, canvas, box, xrange, yrange, xlog=False):
        self.canvas = canvas
        self.left, self.bottom, self.right, self.top = box
        self.xrange, self.yrange, self.xlog = xrange, yrange, xlog

    def x(self, value):
        low, high = self.xrange
        if self.xlog:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        share = min(max((value - low) / (high - low), 0.0), 1.0)
        return self.left + share * (self.right - self.left)

    def y(self, value):
        low, high = self.yrange
        share = min(max((value - low) / (high - low), 0.0), 1.0)
        return self.bottom + share * (self.top - self.bottom)

    def frame(self, xticks, yticks, xlabel, ylabel, xlabels=None):
        canvas = self.canvas
        for tick in yticks:
            canvas.line([(self.left, self.y(tick)), (self.right, self.y(tick))], LIGHT, width=0.8)
            canvas.text(label(tick), self.left - 5, self.y(tick) - 4, size=8, align="right")
        for tick in xticks:
            canvas.line([(self.x(tick), self.bottom), (self.x(tick), self.top)], LIGHT, width=0.8)
        for tick in (xticks if xlabels is None else xlabels):
            canvas.text(label(tick), self.x(tick), self.bottom - 14, size=8, align="centre")
        box = [(self.left, self.bottom), (self.right, self.bottom), (self.right, self.top),
               (self.left, self.top), (self.left, self.bottom)]
        canvas.line(box, BLACK, width=1.0)
        canvas.text(xlabel, (self.left + self.right) / 2, self.bottom - 30, size=9, align="centre")
        canvas.text(ylabel, self.left - 34, (self.bottom + self.top) / 2, size=9, align="centre",
                    rotated=True)

    def plot(self, xs, ys, colour, width=1.5, dashed=False):
        self.canvas.line([(self.x(x), self.y(y)) for x, y in zip(xs, ys)], colour, width, dashed)

    def markers(self, xs, ys, kind, colour, hollow=False):
        for x, y in zip(xs, ys):
            self.canvas.marker(self.x(x), self.y(y), kind, colour, hollow=hollow)

    def hline(self, value, colour, dashed=True):
        self.plot(self.xrange, [value, value], colour, width=1.0, dashed=dashed)


def legend(canvas, x, y, entries, step=14):
    """Entries of (text, colour, marker or None, dashed) from the top down."""
    for index, (text, colour, marker, dashed) in enumerate(entries):
        row = y - index * step
        if marker:
            canvas.marker(x + 9, row + 4, marker, colour, hollow=dashed)
        else:
            canvas.line([(x, row + 4), (x + 18, row + 4)], colour, width=1.5, dashed=dashed)
        canvas.text(text, x + 24, row, size=8, colour=colour)


def symmetric_range(values, least):
    bound = max([least] + [abs(value) for value in values])
    step = 0.25 if bound <= 1.0 else 0.5
    bound = math.ceil(bound / step + 1e-9) * step
    return -bound, bound


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def transfer_plot(path, run_name, ramp_runs, source):
    canvas = Canvas()
    canvas.title("Transfer curve on transistors", run_name)
    axes = Axes(canvas, (62, 60, 440, 360), (0.28, 0.92), (-0.5, 15.5))
    axes.frame(nice_ticks(0.3, 0.9, 6), list(range(0, 16, 3)), "Source voltage (V)", "Code")

    ideal = [(0.28, 0)]
    for k, threshold in enumerate(THRESHOLDS):
        ideal += [(threshold, k), (threshold, k + 1)]
    ideal.append((0.92, LEVELS))
    axes.plot(*zip(*ideal), GREY, width=3.0)

    colours = corner_colours(ramp.corner for ramp in ramp_runs)
    for ramp in ramp_runs:
        half = 0.5 * np.min(np.diff(ramp.source))
        xs, ys = [], []
        for voltage, code in zip(ramp.source, ramp.code):
            xs += [voltage - half, voltage + half]
            ys += [code, code]
        axes.plot(xs, ys, colours[ramp.corner], width=1.2)

    entries = [("Ideal", GREY, None, False)]
    entries += [(ramp.corner, colours[ramp.corner], None, False) for ramp in ramp_runs]
    legend(canvas, 456, 340, entries)
    canvas.text(f"{source} slices,", 456, 340 - 14 * len(entries) - 10, size=8)
    canvas.text("0.1 LSB a sample", 456, 340 - 14 * len(entries) - 23, size=8)
    canvas.save(path)


def linearity_plot(path, run_name, ramp_runs, sigmas, failed_yield=()):
    canvas = Canvas()
    with_model = all(ramp.model is not None for ramp in ramp_runs)
    canvas.title("DNL and INL from the ramp" if with_model else "DNL and INL from the ramp, model not run",
                 run_name)

    transistor = {ramp.corner: linearity(ramp.levels) for ramp in ramp_runs}
    modelled = {ramp.corner: linearity(ramp.model) for ramp in ramp_runs} if with_model else {}
    every = list(transistor.values()) + list(modelled.values())
    dnl_range = symmetric_range([v for dnl, _ in every for v in dnl], DNL_BOUND)
    inl_range = symmetric_range([v for _, inl in every for v in inl]
                                + [v for inl_sigma in sigmas.values() for v in inl_sigma], 0.5)

    dnl_axes = Axes(canvas, (62, 228, 440, 362), (0.5, 15.5), dnl_range)
    dnl_axes.frame(list(range(1, 16)), nice_ticks(*dnl_range, 4), "", "DNL (LSB)",
                   xlabels=list(range(1, 15)))
    inl_axes = Axes(canvas, (62, 60, 440, 194), (0.5, 15.5), inl_range)
    inl_axes.frame(list(range(1, 16)), nice_ticks(*inl_range, 4), "Code (DNL) and transition (INL)", "INL (LSB)")
    for bound in (-DNL_BOUND, DNL_BOUND):
        dnl_axes.hline(bound, GREY)

    colours = corner_colours(transistor)
    codes_dnl, codes_inl = np.arange(1, LEVELS), np.arange(1, LEVELS + 1)
    for corner, (dnl, inl) in transistor.items():
        dnl_axes.plot(codes_dnl, dnl, colours[corner])
        dnl_axes.markers(codes_dnl, dnl, "square", colours[corner])
        inl_axes.plot(codes_inl, inl, colours[corner])
        inl_axes.markers(codes_inl, inl, "square", colours[corner])
    for corner, (dnl, inl) in modelled.items():
        dnl_axes.plot(codes_dnl, dnl, colours[corner], dashed=True)
        dnl_axes.markers(codes_dnl, dnl, "circle", colours[corner], hollow=True)
        inl_axes.plot(codes_inl, inl, colours[corner], dashed=True)
        inl_axes.markers(codes_inl, inl, "circle", colours[corner], hollow=True)
        if corner in sigmas:
            for k, (centre, sigma) in enumerate(zip(inl, sigmas[corner]), start=1):
                inl_axes.plot([k, k], [centre - sigma, centre + sigma], colours[corner], width=1.0)

    entries = [(corner, colours[corner], None, False) for corner in transistor]
    entries += [("Transistors", BLACK, "square", False)]
    if with_model:
        entries += [("Model", BLACK, "circle", True)]
    legend(canvas, 456, 340, entries)
    notes = ["DNL on ideal LSB,", "INL against", "0.3 V + k LSB"]
    if sigmas:
        notes += ["Bars: one sigma", "of the yield run"]
    if failed_yield:
        notes += ["No bars where", "the yield run failed"]
    for index, note in enumerate(notes):
        canvas.text(note, 456, 330 - 14 * len(entries) - 13 * index, size=8)
    canvas.save(path)


def kickback_plot(path, run_name, kick, source):
    canvas = Canvas()
    canvas.title(f"Kickback at {kick.corner} and {kick.vcm:g} V, {kick.peak_mv:.1f} millivolts peak",
                 run_name)
    span = (float(kick.time_ns[0]), float(kick.time_ns[-1]))
    colours = {"inp": PALETTE[0], "srcp": GREY, "inn": PALETTE[2], "srcn": GREY}
    for pair, box in ((("inp", "srcp"), (62, 228, 440, 362)), (("inn", "srcn"), (62, 60, 440, 194))):
        values = np.concatenate([kick.waves[name] for name in pair])
        margin = 0.05 * (values.max() - values.min()) + 1e-3
        yrange = (float(values.min() - margin), float(values.max() + margin))
        axes = Axes(canvas, box, span, yrange)
        xlabel = "Time in the settled cycle (nanoseconds)" if pair[0] == "inn" else ""
        axes.frame(nice_ticks(*span, 4), nice_ticks(*yrange, 4), xlabel, f"{pair[0]} (V)")
        for name in reversed(pair):
            axes.plot(kick.time_ns, kick.waves[name], colours[name], width=1.5 if name == pair[0] else 2.0)
        legend(canvas, 456, box[3] - 20, [(f"v({pair[0]})", colours[pair[0]], None, False),
                                          (f"v({pair[1]})", GREY, None, False)])
    canvas.text("4 kilohm sources,", 456, 128, size=8)
    canvas.text("10 millivolts", 456, 115, size=8)
    canvas.text("differential,", 456, 102, size=8)
    canvas.text(f"{source} slice", 456, 89, size=8)
    canvas.save(path)


def threshold_markers(points):
    """A marker for each threshold. The thresholds run at the most corners get
    shapes of their own, and those of a row at fewer corners (such as all 15
    at one corner) share a dot, so the legend stays short."""
    corners = {}
    for point in points:
        corners.setdefault(point.vcm, set()).add(point.corner)
    most = max((len(names) for names in corners.values()), default=0)
    named = sorted(vcm for vcm, names in corners.items() if len(names) == most)
    shapes = {vcm: OTHER_MARKER for vcm in corners}
    shapes.update({vcm: THRESHOLD_MARKERS[index % len(THRESHOLD_MARKERS)]
                   for index, vcm in enumerate(named)})
    return shapes


def decision_plot(path, run_name, points, sweep, sweep_name):
    canvas = Canvas()
    captions = [run_name, f"Lines: {sweep_name}"] if sweep else [run_name]
    canvas.title("Decision time against the differential input", *captions)
    times = [point.time_ns for point in points + sweep]
    top = max(DECISION_LIMIT * 1.1, max(times) * 1.1)
    axes = Axes(canvas, (62, 60, 440, 360), (0.3, 300), (0.0, top), xlog=True)
    axes.frame([0.5, 1, 2, 5, 10, 20, 50, 100, 200], nice_ticks(0.0, top, 5),
               "Differential input (millivolts)", "Decision time (nanoseconds)",
               xlabels=[1, 10, 100])
    axes.hline(DECISION_LIMIT, BLACK)

    thresholds = sorted({point.vcm for point in points + sweep})
    shapes = threshold_markers(points + sweep)
    colours = corner_colours(point.corner for point in points + sweep)
    for point in points:
        axes.markers([point.vdiff * 1e3], [point.time_ns], shapes[point.vcm], colours[point.corner],
                     hollow=point.vdiff == FAST_VDIFF)
    for vcm in thresholds:
        for corner in colours:
            curve = sorted((point.vdiff, point.time_ns) for point in sweep
                           if point.vcm == vcm and point.corner == corner)
            if curve:
                axes.plot([vdiff * 1e3 for vdiff, _ in curve], [time for _, time in curve],
                          colours[corner], width=1.2)
                axes.markers([vdiff * 1e3 for vdiff, _ in curve], [time for _, time in curve],
                             shapes[vcm], colours[corner])

    entries = [(corner, colours[corner], None, False) for corner in colours]
    entries += [(f"{vcm:g} V", BLACK, shapes[vcm], False) for vcm in thresholds
                if shapes[vcm] != OTHER_MARKER]
    if OTHER_MARKER in shapes.values():
        entries += [("Other thresholds", BLACK, OTHER_MARKER, False)]
    legend(canvas, 456, 340, entries)
    notes = ["Filled: slower edge", "Hollow: faster edge", "at 100 millivolts"]
    if sweep:
        notes += ["Lines: sweep of", "make overdrive"]
    notes += ["Dashed: the limit"]
    for index, note in enumerate(notes):
        canvas.text(note, 456, 330 - 14 * len(entries) - 13 * index, size=8)
    canvas.save(path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet PNGs from a sign-off run's folders.")
    parser.add_argument("run", type=Path, help="root of the run, for example build/signoff/lovaq")
    parser.add_argument("--run-name", required=True,
                        help='the run as the plots name it, for example "CI run on commit abc1234, 2026-12-26"')
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    parser.add_argument("--overdrive", type=Path,
                        help="root of a decision sweep over vdiff (make overdrive)")
    parser.add_argument("--overdrive-name", default="",
                        help="the sweep's run as the decision plot names it")
    parser.add_argument("--without-model", action="store_true",
                        help="draw the transistor DNL and INL alone, for a run without the model")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    if not options.run_name.strip():
        print("plots: the run name is empty", file=sys.stderr)
        return 1
    if options.overdrive and not options.overdrive_name.strip():
        print("plots: --overdrive needs --overdrive-name", file=sys.stderr)
        return 1
    try:
        if not (options.run / "spec").is_dir():
            raise PlotError(f"{options.run}: no spec folder, not the root of a sign-off run")

        # Every input is read before any file is written
        source = slice_source(options.run)
        ramp_runs = ramps(options.run, not options.without_model)
        sigmas, failed_yield = yield_sigmas(options.run) if not options.without_model else ({}, [])
        kick = worst_kick(options.run)
        points = decisions(options.run, swept=False)
        sweep = decisions(options.overdrive, swept=True) if options.overdrive else []

        options.out.mkdir(parents=True, exist_ok=True)
        transfer_plot(options.out / TRANSFER_PNG, options.run_name, ramp_runs, source)
        linearity_plot(options.out / LINEARITY_PNG, options.run_name, ramp_runs, sigmas, failed_yield)
        kickback_plot(options.out / KICKBACK_PNG, options.run_name, kick, source)
        decision_plot(options.out / DECISION_PNG, options.run_name, points, sweep,
                      options.overdrive_name)
    except (PlotError, RawError, codes.CodeError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print(f"kickback plot: {kick.corner} at {kick.vcm:g} V, {kick.peak_mv:.3f} mV")
    if failed_yield:
        print("linearity plot: no sigma bars from the failed yield runs " + ", ".join(failed_yield))
    for name in (TRANSFER_PNG, LINEARITY_PNG, KICKBACK_PNG, DECISION_PNG):
        print(f"wrote {options.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
