# ============================================================================
# startup.py : settling time of the slice's tail currents
# ============================================================================

import numpy as np

from lovaq.comparator import ComparatorError, load, main, vector

TRANSIENT_RAW = "startup.raw"
SWEEP_RAW = "startup_dc.raw"
TAILS = ("vsn", "vsp")
BAND = 0.05
SUPPLY_SETTLED = 0.999
PERIOD = 4e-9

# The settled value is the mean of the last TAIL_PERIODS periods, and it must
# agree with the mean of the periods before them within DRIFT.
TAIL_PERIODS = 12
DRIFT = 0.01

# The tails are designed for tens of uA, so a settled current under 1 uA
# means that the bias never started.
LEAST_CURRENT = 1e-6


def current(data, source):
    key = f"i({source})"
    if key not in data:
        raise ComparatorError(f"no vector {key}")
    values = np.abs(np.asarray(data[key]).real.astype(float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ComparatorError(f"vector {key} is empty or not finite")
    return values


def supply_reached(time, vdd):
    """First time at which vdd reaches its final value."""
    full = vdd[-1]
    if full <= 0:
        raise ComparatorError("vdd never rises")
    return float(time[np.argmax(vdd >= SUPPLY_SETTLED * full)])


def period_means(time, wave, start, period=PERIOD):
    """Mean of wave over whole clock periods from start, as (period ends, means)."""
    ends, means = [], []
    edge = start
    while edge + period <= time[-1] + 1e-15:
        inside = (time >= edge) & (time <= edge + period)
        if np.count_nonzero(inside) < 2:
            raise ComparatorError(f"too few points in the period from {edge * 1e9:.3g} ns")
        span, values = time[inside], wave[inside]
        area = np.sum((values[1:] + values[:-1]) * np.diff(span)) / 2
        means.append(area / (span[-1] - span[0]))
        ends.append(edge + period)
        edge += period
    if len(means) < 3 * TAIL_PERIODS:
        raise ComparatorError("the run is too short to see a settled current")
    return np.array(ends), np.array(means)


def settling_time(time, wave, start, period=PERIOD):
    """Time from start until the period means stay within BAND of the last one."""
    ends, means = period_means(time, wave, start, period)
    settled = means[-TAIL_PERIODS:].mean()
    before = means[-2 * TAIL_PERIODS:-TAIL_PERIODS].mean()
    if settled < LEAST_CURRENT:
        raise ComparatorError(f"the tail current settles at {settled * 1e6:.3g} uA: the bias stays off")
    if abs(settled - before) > DRIFT * settled:
        raise ComparatorError("the tail current has not settled by the end of the run")
    outside = np.nonzero(np.abs(means - settled) > BAND * settled)[0]
    if outside.size == 0:
        return ends[0] - start, settled
    return ends[outside[-1] + 1] - start, settled


def measure(folder):
    transient = load(folder / TRANSIENT_RAW)
    time = np.asarray(transient["time"], dtype=float).real
    start = supply_reached(time, vector(transient, "vdd"))

    sweep = load(folder / SWEEP_RAW)
    swept = vector(sweep, "vdd")
    if swept[0] > 0.01 or swept[-1] <= swept[0]:
        raise ComparatorError("the DC sweep does not run up from 0 V")

    figures, worst = {}, 0.0
    for name in TAILS:
        delay, settled = settling_time(time, current(transient, name), start)
        at_full = current(sweep, name)[-1]
        if abs(at_full - settled) > BAND * settled:
            raise ComparatorError(f"{name}: the DC sweep ends at {at_full * 1e6:.3g} uA against "
                                  f"{settled * 1e6:.3g} uA settled in the transient")
        tail = "n" if name.endswith("n") else "p"
        figures[f"tail_{tail}_ua"] = settled * 1e6
        figures[f"tail_{tail}_dc_ua"] = at_full * 1e6
        figures[f"settle_{tail}_ns"] = delay * 1e9
        worst = max(worst, delay)
    figures["settle_ns"] = worst * 1e9
    return figures


if __name__ == "__main__":
    main(measure)
