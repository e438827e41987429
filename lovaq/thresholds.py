# ============================================================================
# thresholds.py : converter thresholds by lockstep bisection
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lovaq import codes
from lovaq.bench import SOLVER, Clocking, run_batch
from lovaq.raw import RawError, read

ROOT = Path(__file__).resolve().parents[1]
TOP  = ROOT / "spice" / "lovaq_adc.spice"

# ----------------------------------------------------------------------------
# Bench plan
# ----------------------------------------------------------------------------
SLICES         = 15
SOURCE_OHM     = 250
SHARE_OHM      = SLICES * SOURCE_OHM
REFERENCE_OHM  = 10
CLOCK_OHM      = 200
CLOCK_EDGE     = 100e-12
WIRE_LOAD      = "5f"
WARM_UP_EDGES  = 1
FIRST_STEP     = 24e-3
DECISIONS      = 7
TRIAL_FARAD    = 1e-12
WINDOW_DELAY   = 2.3e-9
LATE_DELAY     = 2.8e-9
EARLY_STEP     = 6e-3
WINDOW_EDGE    = 50e-12
WINDOW_FLAT    = 200e-12
STEP_LEAD      = 1.0e-9
STEP_TOLERANCE = 0.05
POWER_UP       = 0.5e-9

# Each slice's bias starts from zero with the supply, which takes about 60 ns
# at ss_cold, so the slice decks hold the clock in reset for this long first.
BIAS_START     = 200e-9
TIME_STEP      = 10e-12
MAX_STEP       = 50e-12
TIMEOUT        = 5400

class ThresholdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan(Clocking):
    bias_start: float = 0.0

    @classmethod
    def like(cls, plan, bias_start=0.0):
        """The same corner's clocking, for the bisection decks."""
        return cls(vdd=plan.vdd, fsample=plan.fsample, vrefp=plan.vrefp, vrefn=plan.vrefn,
                   bias_start=bias_start)

    @property
    def first_edge(self):
        """clk_in rises half a period after bias_start, with the slices in reset until then."""
        return self.bias_start + 0.5 * self.period

    def window_start(self, decision):
        """Start of the window that follows bisection decision number decision (0-based)."""
        return self.edge(WARM_UP_EDGES + decision) + window_delay(step_size(decision))

    @property
    def window_area(self):
        return WINDOW_FLAT + WINDOW_EDGE

    @property
    def stop(self):
        return self.window_start(DECISIONS - 1) + 2 * WINDOW_EDGE + WINDOW_FLAT + 0.2e-9


def window_delay(step):
    """Delay of a window after its clock edge, from the step that it makes.

    Close to its flip a slice at ss_cold resolves q only in the reset phase,
    so the small steps wait for it. The large steps, whose input is far from
    the flip, go early, so that their input settles through the source
    resistance before the next edge.
    """
    return WINDOW_DELAY if step >= EARLY_STEP else LATE_DELAY


def step_size(decision):
    """Trial change after bisection decision number decision (0-based)."""
    return FIRST_STEP / (1 << decision)


def reach():
    """Largest distance from the starting input that the bisection can reach."""
    return sum(step_size(decision) for decision in range(DECISIONS))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{instant:.6e} {value:.6e}" for instant, value in points)


def window_points(plan):
    points = [(0.0, 0.0)]
    for decision in range(DECISIONS):
        start = plan.window_start(decision)
        points += [(start, 0.0), (start + WINDOW_EDGE, 1.0),
                   (start + WINDOW_EDGE + WINDOW_FLAT, 1.0),
                   (start + 2 * WINDOW_EDGE + WINDOW_FLAT, 0.0)]
    return points


def step_points(plan):
    """Trial change of each window, set well ahead of it and held through it."""
    points = [(0.0, step_size(0))]
    for decision in range(1, DECISIONS):
        change = plan.window_start(decision) - STEP_LEAD
        points += [(change, step_size(decision - 1)), (change + WINDOW_EDGE, step_size(decision))]
    return points


def bisecting_source(plan, name, threshold, output, node, resistance, ground):
    """An input source that walks towards the flip of the slice behind output.

    The source moves by the trial voltage, which integrates a current pulse
    in each window: the window's area times the gain gives exactly v(step)
    on the trial node, downwards when the output is high. The output is
    compared with vdd/2 without dividing by v(vdd), since source stepping
    of the operating point takes vdd through zero.
    """
    gain = TRIAL_FARAD / plan.window_area
    return [
        f"Bsrc{name}   src{name}  {ground} v = {threshold:.6f} + v(trial{name})",
        f"Rsrc{name}   src{name}  {node} {resistance}",
        f"Ctrial{name} trial{name} {ground} {TRIAL_FARAD:.0e}",
        f"Rtrial{name} trial{name} {ground} 1e12",
        f"Bint{name}   {ground} trial{name} i = -{gain:.6e} * v(step) * v(window)"
        f" * tanh(50 * (v({output}) - 0.5 * v(vdd)))",
    ]


def output_loads(name, output, ground):
    """Three majority-gate inputs of the encoder and a wire, as in the converter."""
    return [f"XL{name}_{gate} y{name}_{gate} {output} vdd_load vdd_load {ground} sg13g2_nand2_1"
            for gate in range(1, 4)] + [f"XW{name}   {output} {ground} cparasitic c={WIRE_LOAD}"]


def unit_subcircuit(plan):
    """Fifteen slices, each fed from its own source through its share of the
    converter's source resistance, around a ladder and clock driver of their own."""
    slices = range(1, SLICES + 1)
    lines = [
        "* " + "-" * 76,
        "* One row of slices, each slice with a bisecting source",
        "* " + "-" * 76,
        ".subckt lovaq_threshold_unit clk_src refp_src refn_src step window vdd vdd_load vss",
        "",
        "* clock driver and lines as in the converter",
        f"Rclk     clk_src  clk_in {CLOCK_OHM}",
        "XCLOCK   clk_in clk_drv clkb_drv clk_logic vdd vss lovaq_clock_driver",
        "XWLOG    clk_logic vss cparasitic c=12f",
        "XCLKLINE  clk_drv  " + " ".join(f"clk_s{k}" for k in slices) + " vss lovaq_clock_line",
        "XCLKBLINE clkb_drv " + " ".join(f"clkb_s{k}" for k in slices) + " vss lovaq_clock_line",
        "",
        "* ladder through the reference resistors",
        f"Rrefp    refp_src vrefp {REFERENCE_OHM}",
        f"Rrefn    refn_src vrefn {REFERENCE_OHM}",
        "XLADDER  vrefp vrefn " + " ".join(f"tap{k}" for k in slices) + " vss lovaq_ladder",
        "",
        "* slices with their tap feeds",
        "XROW " + " ".join(f"vin{k}" for k in slices) + " "
        + " ".join(f"tap{k}" for k in slices) + " "
        + " ".join(f"clk_s{k}" for k in slices) + " "
        + " ".join(f"clkb_s{k}" for k in slices) + " "
        + " ".join(f"qs{k}" for k in slices) + " vdd vss lovaq_slice_row",
        "",
        "* bisecting sources",
    ]
    for k in slices:
        lines += bisecting_source(plan, str(k), codes.THRESHOLDS[k - 1], f"qs{k}", f"vin{k}",
                                  SHARE_OHM, "vss")
        lines += output_loads(str(k), f"qs{k}", "vss")
    lines += [".ends lovaq_threshold_unit", ""]
    return lines


def _head(header, netlist, cells, title, seed=None):
    lines = [title, "* Generated by lovaq.thresholds for one corner."]
    if seed is not None:
        lines += [
            "* ngspice keeps the first seed it reads, so this one, ahead of the",
            "* header's, gives the deck mismatch draws of its own.",
            f".option seed={seed}",
        ]
    return lines + [
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        f".include {cells}",
        "",
    ]


def _controls(plan):
    return [
        "* " + "-" * 76,
        "* Supplies, references, clock and bisection control",
        "* " + "-" * 76,
        "* The supplies ramp up from zero and the run starts without an operating",
        "* point, since some mismatch draws of 75 slices give none that ngspice",
        "* finds.",
        f"Vvdd     vdd       0 pwl(0 0 {POWER_UP:.1e} {{vdd}})",
        f"Vload    vdd_load  0 pwl(0 0 {POWER_UP:.1e} {{vdd}})",
        "Vrefp    refp_src  0 {vrefp}",
        "Vrefn    refn_src  0 {vrefn}",
        f"Vclk     clk_src   0 pulse(0 {{vdd}} {plan.first_edge:.6e} {CLOCK_EDGE:.3e} "
        f"{CLOCK_EDGE:.3e} {{0.5/fsample-{CLOCK_EDGE:.3e}}} {{1/fsample}})",
        f"Vstep    step      0 pwl({_pwl(step_points(plan))})",
        f"Vwindow  window    0 pwl({_pwl(window_points(plan))})",
        "",
    ]


def _run(saved, stop, raw_name, start=""):
    return [
        "",
        SOLVER,
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran {TIME_STEP:.0e} {stop:.6e} 0 {MAX_STEP:.0e} {start}".rstrip(),
        f"write {raw_name}",
        ".endc",
        ".end",
        "",
    ]


def slice_deck(header, netlist, cells, plan, units, raw_name, seed=None):
    """Rows of slices that bisect all 15 thresholds at once, each slice on its own
    source. Every instance draws its own mismatch."""
    saved = ["v(window)", "v(vdd)", "v(xu1.clk_s8)"]
    for unit in range(1, units + 1):
        saved += [f"v(xu{unit}.trial{k})" for k in range(1, SLICES + 1)]
        saved += [f"v(xu{unit}.tap{k})" for k in range(1, SLICES + 1)]
    saved += [f"v(xu1.qs{k})" for k in range(1, SLICES + 1)]
    lines = _head(header, netlist, cells, "Lovaq slice thresholds by lockstep bisection", seed)
    lines += unit_subcircuit(plan)
    lines += _controls(plan)
    for unit in range(1, units + 1):
        lines.append(f"Xu{unit} clk_src refp_src refn_src step window vdd vdd_load 0 "
                     "lovaq_threshold_unit")
    return "\n".join(lines + _run(saved, plan.stop, raw_name, "uic"))


def simulate(folder, deck_name, raw_name, log_name):
    return run_batch(folder, deck_name, raw_name, log_name, TIMEOUT, ThresholdError)


# ----------------------------------------------------------------------------
# Reading the bisection
# ----------------------------------------------------------------------------

@dataclass
class Thresholds:
    levels: np.ndarray      # units by 15, source voltage at which each slice flips
    taps: np.ndarray        # units by 15, tap voltage at the start of the run
    decisions: np.ndarray   # units by 15 by DECISIONS, +1 where q read high
    delay: float            # longest clock-to-q time seen in the timed unit


def trial_at(instants, trial, moments):
    return np.interp(moments, instants, trial)


def decisions_from_trial(before, after, sizes=None):
    """Signs of the bisection decisions, from the trial node around each window.

    A high q lowers the trial by the full step, a low q raises it. An input
    within microvolts of the flip can leave q unresolved through the window,
    which moves the trial by part of a step and reads as 0 here. The input
    then already lies at the flip, and the later steps bring the trial back
    to it, so one such window is allowed. A second one, or a move larger than
    the step, fails the run.
    """
    sizes = [step_size(decision) for decision in range(DECISIONS)] if sizes is None else sizes
    signs = []
    for decision, size in enumerate(sizes):
        change = after[decision] - before[decision]
        if abs(abs(change) - size) <= STEP_TOLERANCE * size:
            signs.append(1 if change < 0 else -1)
        elif abs(change) < size:
            signs.append(0)
        else:
            raise ThresholdError(f"trial moved {change * 1e3:.4f} mV after decision "
                                 f"{decision + 1}, more than {size * 1e3:.4f} mV")
    if signs.count(0) > 1:
        raise ThresholdError(f"q was unresolved in {signs.count(0)} windows, moving the trial "
                             f"by {', '.join(f'{a - b:.2e}' for a, b in zip(after, before))} V")
    return np.array(signs)


def check_bracket(signs, level, threshold, label, reach_v=None, last_step=None):
    """A flip must lie inside the reach, with decisions of both signs or one unresolved."""
    reach_v = reach() if reach_v is None else reach_v
    last_step = step_size(DECISIONS - 1) if last_step is None else last_step
    if np.all(signs == signs[0]) and signs[0] != 0:
        side = "above" if signs[0] > 0 else "below"
        raise ThresholdError(f"{label}: every decision says the input is {side} the "
                             f"threshold, whose flip lies beyond {reach_v * 1e3:.1f} mV of "
                             f"{threshold:.4f} V")
    if abs(level - threshold) > reach_v - last_step:
        raise ThresholdError(f"{label}: flip at {level:.5f} V lies at the end of the reach")


def clock_to_q(instants, clock, outputs, vdd, plan):
    """Longest delay from the slice clock at vdd/2 to a change of q at vdd/2."""
    middle = 0.5 * vdd
    above = clock >= middle
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size < WARM_UP_EDGES + DECISIONS:
        raise ThresholdError(f"slice clock shows {rises.size} rising edges")
    edge_times = []
    for index in rises:
        share = (middle - clock[index]) / (clock[index + 1] - clock[index])
        edge_times.append(instants[index] + share * (instants[index + 1] - instants[index]))
    edge_times = np.array(edge_times)
    longest = 0.0
    for output in outputs:
        high = output >= middle
        for index in np.nonzero(high[:-1] != high[1:])[0]:
            share = (middle - output[index]) / (output[index + 1] - output[index])
            moment = instants[index] + share * (instants[index + 1] - instants[index])
            earlier = edge_times[edge_times <= moment]
            if earlier.size == 0 or moment < plan.edge(WARM_UP_EDGES):
                continue
            longest = max(longest, moment - earlier[-1])
    if not longest > 0:
        raise ThresholdError("no output changed during the bisection")
    if longest > plan.period:
        raise ThresholdError(f"clock to q of {longest * 1e9:.3f} ns exceeds a period")
    return longest


def last_period_mean(instants, values, plan):
    """Mean over the run's last clock period, where the ladder has long settled
    from power-up and the kicks of the period average out."""
    start = plan.stop - plan.period
    inside = instants > start
    window = np.concatenate(([start], instants[inside]))
    level = np.interp(window, instants, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(window)) / (window[-1] - start))


def waveforms(raw, stop):
    """Time axis of a whole run and a reader of its node voltages."""
    try:
        data = read(raw)
    except (RawError, ValueError) as error:
        raise ThresholdError(f"{raw}: {error}") from None
    if "time" not in data:
        raise ThresholdError(f"{raw}: no time axis")
    instants = np.asarray(data["time"], dtype=float).real
    if instants.size < 2 or np.any(np.diff(instants) < 0):
        raise ThresholdError(f"{raw}: time is not increasing")
    if instants[-1] < stop * (1 - 1e-6):
        raise ThresholdError(f"{raw}: run ends at {instants[-1]:.4e} s, before {stop:.4e} s")

    def vector(name):
        key = f"v({name})"
        if key not in data:
            raise ThresholdError(f"{raw}: vector {key} missing")
        values = np.asarray(data[key]).real.astype(float)
        if not np.all(np.isfinite(values)):
            raise ThresholdError(f"{raw}: vector {key} is not finite")
        return values

    return instants, vector


def read_thresholds(raw, plan, rows, trial_name, tap_name, output_name, clock_name):
    """Levels of rows by 15 slices; trial_name(row, k) and the others give node names."""
    instants, vector = waveforms(raw, plan.stop)

    starts = np.array([plan.window_start(decision) for decision in range(DECISIONS)])
    ends = starts + 2 * WINDOW_EDGE + WINDOW_FLAT
    levels = np.zeros((rows, SLICES))
    taps = np.zeros((rows, SLICES))
    decisions = np.zeros((rows, SLICES, DECISIONS), dtype=int)
    for row in range(1, rows + 1):
        for k in range(1, SLICES + 1):
            trial = vector(trial_name(row, k))
            before = trial_at(instants, trial, starts - 10e-12)
            after = trial_at(instants, trial, ends + 10e-12)
            signs = decisions_from_trial(before, after)
            threshold = codes.THRESHOLDS[k - 1]
            level = threshold + after[-1]
            check_bracket(signs, level, threshold, f"unit {row} slice {k}")
            levels[row - 1, k - 1] = level
            taps[row - 1, k - 1] = last_period_mean(instants, vector(tap_name(row, k)), plan)
            decisions[row - 1, k - 1] = signs

    outputs = [vector(output_name(k)) for k in range(1, SLICES + 1)]
    delay = clock_to_q(instants, vector(clock_name), outputs, plan.vdd, plan)
    return Thresholds(levels=levels, taps=taps, decisions=decisions, delay=delay)


def _measure(folder, text, name, reader):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_name, raw_name, log_name = f"{name}.cir", f"{name}.raw", f"{name}.log"
    (folder / deck_name).write_text(text(raw_name))
    raw = simulate(folder, deck_name, raw_name, log_name)
    result = reader(raw)
    raw.unlink()
    return result


def measure_slices(folder, header, netlist, cells, plan, units, name="slice_thresholds",
                   seed=None):
    """Each slice of `units` rows bisected on its own source; the raw file is removed after."""
    return _measure(
        folder, lambda raw_name: slice_deck(header, netlist, cells, plan, units, raw_name, seed),
        name,
        lambda raw: read_thresholds(raw, plan, units,
                                    lambda row, k: f"xu{row}.trial{k}",
                                    lambda row, k: f"xu{row}.tap{k}",
                                    lambda k: f"xu1.qs{k}", "xu1.clk_s8"))


# ----------------------------------------------------------------------------
# One converter, its thresholds one after another
# ----------------------------------------------------------------------------
# Fifteen converters in one deck, each bisecting one threshold, cost more
# than twice as much, because ngspice steps them all at the union of their
# switching times. One converter that takes its thresholds in turn sees the
# same shared input and the same neighbours' kicks.
SEQUENCE_DECISIONS = 5
SEQUENCE_STEP      = 20e-3
RESET_DELAY        = 0.2e-9
RESET_LENGTH       = 1.5e-9
RESET_CONDUCTANCE  = 1e-2


@dataclass(frozen=True)
class Sequence:
    """Thresholds first + 1 to first + count of one converter, bisected in turn.

    A segment is one threshold's share of the run, numbered from 0 within the deck.
    """
    plan: Plan
    decisions: int = SEQUENCE_DECISIONS
    first_step: float = SEQUENCE_STEP
    first: int = 0
    count: int = SLICES

    def __post_init__(self):
        if self.count < 1 or self.first < 0 or self.first + self.count > SLICES:
            raise ThresholdError(f"thresholds {self.first + 1} to {self.first + self.count} "
                                 f"lie outside 1 to {SLICES}")

    @property
    def segment_edges(self):
        return self.decisions + 1

    def slice_of(self, segment):
        """Slice (1 to 15) whose threshold segment bisects."""
        return self.first + segment + 1

    def settle_edge(self, segment):
        """Edge at which segment starts; its decision is not used."""
        return segment * self.segment_edges

    def window_start(self, segment, decision):
        edge = self.plan.edge(self.settle_edge(segment) + 1 + decision)
        return edge + window_delay(self.step(decision))

    def step(self, decision):
        return self.first_step / (1 << decision)

    def reach(self):
        return sum(self.step(decision) for decision in range(self.decisions))

    @property
    def stop(self):
        last = self.window_start(self.count - 1, self.decisions - 1)
        return last + 2 * WINDOW_EDGE + WINDOW_FLAT + 0.2e-9


def sequence_groups(decks):
    """Sequences of nearly equal length that share the 15 thresholds out in order."""
    if not 1 <= decks <= SLICES:
        raise ThresholdError(f"{decks} decks for {SLICES} thresholds")
    bounds = [round(SLICES * index / decks) for index in range(decks + 1)]
    return [(bounds[index], bounds[index + 1] - bounds[index]) for index in range(decks)]


def sequence_sources(sequence):
    """Base, step, window, reset and slice gates of the sequence, as PWL point lists."""
    plan = sequence.plan
    window_length = 2 * WINDOW_EDGE + WINDOW_FLAT
    base, step, window, reset = [], [], [(0.0, 0.0)], [(0.0, 0.0)]
    gates = {k: [(0.0, 1.0 if k == sequence.slice_of(0) else 0.0)]
             for k in range(1, SLICES + 1)}
    for segment in range(sequence.count):
        change = plan.edge(sequence.settle_edge(segment)) + RESET_DELAY
        k = sequence.slice_of(segment)
        threshold = codes.THRESHOLDS[k - 1]
        if segment == 0:
            base.append((0.0, threshold))
            step.append((0.0, sequence.step(0)))
        else:
            base += [(change, codes.THRESHOLDS[k - 2]), (change + WINDOW_EDGE, threshold)]
            step += [(change, sequence.step(sequence.decisions - 1)),
                     (change + WINDOW_EDGE, sequence.step(0))]
            gates[k - 1] += [(change, 1.0), (change + WINDOW_EDGE, 0.0)]
            gates[k] += [(change, 0.0), (change + WINDOW_EDGE, 1.0)]
            reset += [(change, 0.0), (change + WINDOW_EDGE, 1.0),
                      (change + RESET_LENGTH, 1.0), (change + RESET_LENGTH + WINDOW_EDGE, 0.0)]
        for decision in range(sequence.decisions):
            start = sequence.window_start(segment, decision)
            window += [(start, 0.0), (start + WINDOW_EDGE, 1.0),
                       (start + WINDOW_EDGE + WINDOW_FLAT, 1.0), (start + window_length, 0.0)]
            if decision > 0:
                moment = start - STEP_LEAD
                step += [(moment, sequence.step(decision - 1)),
                         (moment + WINDOW_EDGE, sequence.step(decision))]
    return base, step, window, reset, gates


def sequence_deck(header, netlist, cells, sequence, raw_name):
    """One converter that bisects its shared input around each threshold in turn."""
    plan = sequence.plan
    slices = range(1, SLICES + 1)
    base, step, window, reset, gates = sequence_sources(sequence)
    gain = TRIAL_FARAD / plan.window_area
    outputs = " ".join(f"q{k}" for k in slices)
    selected = " + ".join(f"v(gate{k}) * v(q{k})" for k in slices)
    saved = ["v(trial)", "v(vdd)", "v(xadc.clk_s8)"]
    saved += [f"v(xadc.tap{k})" for k in slices] + [f"v(q{k})" for k in slices]

    lines = _head(header, netlist, cells, "Lovaq converter thresholds, bisected one after another")
    lines += [
        "* " + "-" * 76,
        "* Converter",
        "* " + "-" * 76,
        f"Xadc vin clk_in vrefp vrefn {outputs} clk_logic vdd 0 lovaq_adc",
        "Vvdd     vdd       0 {vdd}",
        "Vload    vdd_load  0 {vdd}",
        "Vrefp    refp_src  0 {vrefp}",
        "Vrefn    refn_src  0 {vrefn}",
        f"Rrefp    refp_src  vrefp {REFERENCE_OHM}",
        f"Rrefn    refn_src  vrefn {REFERENCE_OHM}",
        f"Vclk     clk_src   0 pulse(0 {{vdd}} {plan.first_edge:.6e} {CLOCK_EDGE:.3e} "
        f"{CLOCK_EDGE:.3e} {{0.5/fsample-{CLOCK_EDGE:.3e}}} {{1/fsample}})",
        f"Rclk     clk_src   clk_in {CLOCK_OHM}",
        "",
    ]
    for k in slices:
        lines += output_loads(str(k), f"q{k}", "0")
    lines += [
        "",
        "* " + "-" * 76,
        "* Bisecting source",
        "* " + "-" * 76,
        "* The input is the threshold under test plus the trial voltage, through",
        "* the converter's source resistance. Each window moves the trial by v(step),",
        "* downwards when the slice under test reads high, and the reset pulse",
        "* empties it before the next threshold.",
        f"Vbase    base      0 pwl({_pwl(base)})",
        f"Vstep    step      0 pwl({_pwl(step)})",
        f"Vwindow  window    0 pwl({_pwl(window)})",
        f"Vreset   reset     0 pwl({_pwl(reset)})",
    ]
    for k in slices:
        lines.append(f"Vgate{k}   gate{k}    0 pwl({_pwl(gates[k])})")
    lines += [
        f"Bselect  selected  0 v = {selected}",
        "Bsrc     src       0 v = v(base) + v(trial)",
        f"Rsrc     src       vin {SOURCE_OHM}",
        f"Ctrial   trial     0 {TRIAL_FARAD:.0e}",
        "Rtrial   trial     0 1e12",
        f"Bint     0 trial   i = -{gain:.6e} * v(step) * v(window)"
        " * tanh(50 * (v(selected) - 0.5 * v(vdd)))"
        f" - {RESET_CONDUCTANCE:.0e} * v(reset) * v(trial)",
    ]
    return "\n".join(lines + _run(saved, sequence.stop, raw_name))


def read_sequence(raw, sequence):
    """Levels, taps and decisions of the deck's own thresholds, in order."""
    plan = sequence.plan
    instants, vector = waveforms(raw, sequence.stop)

    trial = vector("trial")
    window_length = 2 * WINDOW_EDGE + WINDOW_FLAT
    levels = np.zeros((1, sequence.count))
    taps = np.zeros((1, sequence.count))
    decisions = np.zeros((1, sequence.count, sequence.decisions), dtype=int)
    for segment in range(sequence.count):
        k = sequence.slice_of(segment)
        starts = np.array([sequence.window_start(segment, decision)
                           for decision in range(sequence.decisions)])
        before = trial_at(instants, trial, starts - 10e-12)
        after = trial_at(instants, trial, starts + window_length + 10e-12)
        if abs(before[0]) > 0.01 * sequence.step(sequence.decisions - 1):
            raise ThresholdError(f"threshold {k}: trial starts at {before[0] * 1e3:.4f} mV, "
                                 "not emptied by the reset")
        try:
            signs = decisions_from_trial(before, after,
                                         [sequence.step(d) for d in range(sequence.decisions)])
        except ThresholdError as error:
            raise ThresholdError(f"threshold {k}: {error}") from None
        threshold = codes.THRESHOLDS[k - 1]
        level = threshold + after[-1]
        check_bracket(signs, level, threshold, f"threshold {k}", sequence.reach(),
                      sequence.step(sequence.decisions - 1))
        levels[0, segment] = level
        taps[0, segment] = vector(f"xadc.tap{k}")[0]
        decisions[0, segment] = signs

    outputs = [vector(f"q{k}") for k in range(1, SLICES + 1)]
    delay = clock_to_q(instants, vector("xadc.clk_s8"), outputs, plan.vdd, plan)
    return Thresholds(levels=levels, taps=taps, decisions=decisions, delay=delay)


def join_sequences(parts):
    """One set of 15 thresholds from (sequence, result) pairs in any order.

    The decks must share the thresholds out exactly, each taken once. The
    delay is the longest that any deck saw.
    """
    if not parts:
        raise ThresholdError("no threshold decks to join")
    ordered = sorted(parts, key=lambda part: part[0].first)
    covered = [sequence.slice_of(segment) for sequence, _ in ordered
               for segment in range(sequence.count)]
    if covered != list(range(1, SLICES + 1)):
        raise ThresholdError(f"the decks bisect thresholds {covered}, not 1 to {SLICES} once each")
    for sequence, result in ordered:
        if result.levels.shape != (1, sequence.count):
            raise ThresholdError(f"deck from threshold {sequence.first + 1} gave levels of "
                                 f"shape {result.levels.shape} for {sequence.count} thresholds")
    return Thresholds(levels=np.hstack([result.levels for _, result in ordered]),
                      taps=np.hstack([result.taps for _, result in ordered]),
                      decisions=np.concatenate([result.decisions for _, result in ordered],
                                               axis=1),
                      delay=max(result.delay for _, result in ordered))


def measure_sequence(folder, header, netlist, cells, sequence, name="converter_thresholds"):
    """The thresholds of one sequence deck; the raw file is removed after."""
    return _measure(
        folder, lambda raw_name: sequence_deck(header, netlist, cells, sequence, raw_name), name,
        lambda raw: read_sequence(raw, sequence))
