# ============================================================================
# comparator.py : decision time, kickback and offset of one slice
# ============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lovaq.raw import RawError, read

MEASURED_DECISIONS = (3, 4)
OFFSET_STEP = 0.1e-3
RESOLVED_SHARE = 0.25


class ComparatorError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform access
# ----------------------------------------------------------------------------

def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ComparatorError(f"{path}: no such raw file")
    # The reader is expected to raise RawError, but any ValueError from it
    # means a garbled file as well.
    try:
        data = read(path)
    except (RawError, ValueError) as error:
        raise ComparatorError(f"{path}: {error}") from None
    if "time" in data:
        time = np.asarray(data["time"], dtype=float).real
        if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise ComparatorError(f"{path}: time axis is garbled")
    return data


def vector(data, name):
    for key in (f"v({name})", name):
        if key in data:
            values = np.asarray(data[key]).real.astype(float)
            break
    else:
        raise ComparatorError(f"no vector {name}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ComparatorError(f"vector {name} is empty or not finite")
    if "time" in data and values.shape != np.shape(data["time"]):
        raise ComparatorError(f"vector {name} does not match the time axis")
    return values


def supply(data):
    """Mean supply voltage, checked for a steady rail."""
    vdd = vector(data, "vdd")
    if vdd.min() <= 0 or vdd.max() - vdd.min() > 0.01 * vdd.max():
        raise ComparatorError("vdd is not a steady positive rail")
    return float(vdd.mean())


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, wave, level):
    """Interpolated times at which wave passes level, with +1 rising or -1 falling."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ComparatorError("time and wave differ in length or are too short")
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + share * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def rising(time, wave, level):
    times, directions = crossings(time, wave, level)
    return times[directions > 0]


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

@dataclass
class Decision:
    number: int
    clock: float
    output: float
    direction: int

    @property
    def delay(self):
        return self.output - self.clock


def decisions(time, clk, q, differential, vdd):
    """Pairs each rising CLK edge with the first q edge before the next one.

    The q edge must go the way that the input differential at the CLK edge
    asks for (rising for a positive one). A cycle in which q does not move is
    returned with no output time, since q may already hold that state.
    """
    level = vdd / 2
    clock_edges = rising(time, clk, level)
    if clock_edges.size == 0:
        raise ComparatorError("CLK never rises")
    q_times, q_directions = crossings(time, q, level)
    result = []
    for number, edge in enumerate(clock_edges, start=1):
        following = clock_edges[number] if number < clock_edges.size else np.inf
        inside = (q_times > edge) & (q_times < following)
        wanted = 1 if np.interp(edge, time, differential) > 0 else -1
        if not np.any(inside):
            result.append(Decision(number, edge, None, wanted))
            continue
        first = np.argmax(inside)
        if q_directions[first] != wanted:
            kind = "falls" if q_directions[first] < 0 else "rises"
            raise ComparatorError(f"decision {number}: q {kind} against the input")
        if np.count_nonzero(inside) > 1:
            raise ComparatorError(f"decision {number}: q moves more than once in the cycle")
        result.append(Decision(number, edge, q_times[first], wanted))
    return result


def decision_times(time, clk, q, differential, vdd, numbers=MEASURED_DECISIONS):
    """Delays of the listed decisions, which must hold one rising and one falling q edge."""
    found = {decision.number: decision for decision in decisions(time, clk, q, differential, vdd)}
    delays = {}
    for number in numbers:
        if number not in found:
            raise ComparatorError(f"decision {number} is missing, {len(found)} clock edges in the run")
        decision = found[number]
        if decision.output is None:
            raise ComparatorError(f"decision {number}: q does not move, the input does not alternate")
        kind = "rise" if decision.direction > 0 else "fall"
        if kind in delays:
            raise ComparatorError(f"decisions {numbers} are not one rising and one falling edge")
        delays[kind] = decision.delay
    if set(delays) != {"rise", "fall"}:
        raise ComparatorError(f"decisions {numbers} are not one rising and one falling edge")
    return delays


def worst(values):
    values = list(values)
    if not values:
        raise ComparatorError("nothing to take the worst of")
    return max(values)


# ----------------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------------

def settled_cycle(time, clk, vdd):
    """The last whole clock period, from a quarter period before its rising edge."""
    edges = rising(time, clk, vdd / 2)
    if edges.size < 3:
        raise ComparatorError(f"{edges.size} rising CLK edges, at least 3 are needed")
    period = edges[-1] - edges[-2]
    start = edges[-2] - period / 4
    stop = edges[-1] - period / 4
    return start, stop


def kickback_peak(time, gate, source, start, stop):
    """Largest disturbance |v(gate) - v(source)| inside the window, in volts."""
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ComparatorError("the kickback window holds no samples")
    disturbance = np.asarray(gate, dtype=float)[window] - np.asarray(source, dtype=float)[window]
    return float(np.max(np.abs(disturbance)))


def differential_kick_peak(time, gate_p, source_p, gate_n, source_n, start, stop):
    """Largest |(v(inp) - v(srcp)) - (v(inn) - v(srcn))| inside the window, in volts."""
    positive = np.asarray(gate_p, dtype=float) - np.asarray(source_p, dtype=float)
    negative = np.asarray(gate_n, dtype=float) - np.asarray(source_n, dtype=float)
    return kickback_peak(time, positive - negative, np.zeros_like(positive), start, stop)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def offset_from_bisection(vdiff, q, vdd, step=OFFSET_STEP):
    """Offset of a bisection record: the bracket ends first, then the halvings.

    q is high for an input above the offset. The run is rejected when the ends
    decide alike, when a step's q is not resolved, when a halving is not the
    midpoint of the bracket that the earlier steps left, when the final
    bracket is wider than step, or when the result lies within one step of
    an end of the starting bracket.
    """
    vdiff, q, vdd = (np.asarray(values, dtype=float) for values in (vdiff, q, vdd))
    if not (vdiff.shape == q.shape == vdd.shape) or vdiff.ndim != 1 or vdiff.size < 3:
        raise ComparatorError("the bisection record is short or its vectors differ in length")
    if not (np.all(np.isfinite(vdiff)) and np.all(np.isfinite(q)) and np.all(vdd > 0)):
        raise ComparatorError("the bisection record is not finite")
    unresolved = np.abs(q - vdd / 2) < RESOLVED_SHARE * vdd
    if np.any(unresolved):
        raise ComparatorError(f"q is not resolved at steps {np.nonzero(unresolved)[0].tolist()}")
    high = q > vdd / 2

    low_end, high_end = vdiff[0], vdiff[1]
    if not low_end < high_end:
        raise ComparatorError("the bracket ends are not in rising order")
    if high[0] or not high[1]:
        raise ComparatorError("the bracket ends do not decide oppositely")

    bracket = [low_end, high_end]
    for index in range(2, vdiff.size):
        middle = (bracket[0] + bracket[1]) / 2
        if not np.isclose(vdiff[index], middle, rtol=0, atol=1e-3 * step):
            raise ComparatorError(f"step {index} is not the midpoint of its bracket")
        bracket[1 if high[index] else 0] = middle
    if bracket[1] - bracket[0] > step * (1 + 1e-6):
        raise ComparatorError(f"the final bracket is {abs(bracket[1] - bracket[0]) * 1e3:.3f} mV wide")

    offset = (bracket[0] + bracket[1]) / 2
    if offset - low_end <= step or high_end - offset <= step:
        raise ComparatorError("the offset lies within one step of a bracket end")
    return offset


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure(run_folder()))
    except ComparatorError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
