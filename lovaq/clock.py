# ============================================================================
# clock.py : slice clock edges, skews and driver power
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lovaq.raw import read

SLICES = 15
CYCLES = 3
CENTRE = 8
LOW, MID, HIGH = 0.1, 0.5, 0.9
RAW_NAME = "clock_driver.raw"
SUPPLY = "vclock"


class ClockError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform access
# ----------------------------------------------------------------------------

def node(data, name):
    for key in (f"v({name})", name):
        if key in data:
            values = np.asarray(data[key], dtype=float)
            break
    else:
        raise ClockError(f"no vector for node {name}")
    if values.shape != data["time"].shape or not np.all(np.isfinite(values)):
        raise ClockError(f"vector of node {name} is garbled")
    return values


def supply_current(data, source):
    for key in (f"i({source})", f"{source}#branch"):
        if key in data:
            return np.asarray(data[key], dtype=float)
    raise ClockError(f"no current of source {source}")


def crossings(time, wave, level, direction):
    """Interpolated times at which wave passes level, rising (+1) or falling (-1)."""
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Edges of one phase
# ----------------------------------------------------------------------------

def edges(time, wave, vdd, start, stop):
    """Mid-rail times and 10 to 90 % durations of the edges inside the window."""
    result = {}
    for direction in (+1, -1):
        mids = crossings(time, wave, MID * vdd, direction)
        mids = mids[(mids >= start) & (mids < stop)]
        if mids.size != CYCLES:
            kind = "rising" if direction > 0 else "falling"
            raise ClockError(f"{mids.size} {kind} edges in the window, not {CYCLES}")
        first_level, last_level = (LOW, HIGH) if direction > 0 else (HIGH, LOW)
        firsts = crossings(time, wave, first_level * vdd, direction)
        lasts = crossings(time, wave, last_level * vdd, direction)
        durations = []
        for mid in mids:
            before, after = firsts[firsts <= mid], lasts[lasts >= mid]
            if before.size == 0 or after.size == 0:
                raise ClockError(f"edge at {mid:.4e} s does not reach 10 and 90 %")
            durations.append(after[0] - before[-1])
        result[direction] = (mids, np.array(durations))
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(data):
    if "time" not in data:
        raise ClockError("no time vector")
    time = np.asarray(data["time"], dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise ClockError("time vector is too short or not increasing")

    supply = node(data, "vdd_clock")
    vdd = float(np.median(supply))
    if not 0.5 < vdd < 2.0:
        raise ClockError(f"driver supply of {vdd} V")

    # Window of the last whole cycles, cut a quarter period before the edges
    centre = node(data, f"clk{CENTRE}")
    rises = crossings(time, centre, MID * vdd, +1)
    if rises.size < CYCLES + 1:
        raise ClockError(f"{rises.size} rising edges of CLK, at least {CYCLES + 1} needed")
    period = float(np.median(np.diff(rises[-CYCLES - 1:])))
    start, stop = rises[-CYCLES - 1] - period / 4, rises[-1] - period / 4

    clk = [edges(time, node(data, f"clk{k}"), vdd, start, stop) for k in range(1, SLICES + 1)]
    clkb = [edges(time, node(data, f"clkb{k}"), vdd, start, stop) for k in range(1, SLICES + 1)]

    edge = max(phase[direction][1].max() for phase in clk + clkb for direction in (+1, -1))

    # CLK rising against CLKB falling, CLK falling against CLKB rising
    crossing = max(np.abs(clkb[k][-direction][0] - clk[k][direction][0]).max()
                   for k in range(SLICES) for direction in (+1, -1))

    slice_skew = max(np.ptp(np.array([phase[direction][0] for phase in group]), axis=0).max()
                     for group in (clk, clkb) for direction in (+1, -1))

    # Driver supply over whole periods
    inside = (time >= rises[-CYCLES - 1]) & (time <= rises[-1])
    power = -supply[inside] * supply_current(data, SUPPLY)[inside]
    energy = np.trapezoid(power, time[inside])
    mean_power = energy / (time[inside][-1] - time[inside][0])
    if not mean_power > 0:
        raise ClockError(f"driver power of {mean_power} W")

    clock_in = crossings(time, node(data, "clk_in"), MID * vdd, +1)
    logic = crossings(time, node(data, "clk_logic"), MID * vdd, +1)
    reference = rises[-2]
    source = clock_in[clock_in <= reference]
    if source.size == 0 or logic.size == 0:
        raise ClockError("clk_in or clk_logic has no rising edge")
    latency = reference - source[-1]
    logic_latency = logic[np.argmin(np.abs(logic - reference))] - source[-1]

    return {
        "clock_edge_ps":          edge * 1e12,
        "clock_crossing_skew_ps": crossing * 1e12,
        "clock_slice_skew_ps":    slice_skew * 1e12,
        "clock_power_mw":         mean_power * 1e3,
        "clock_latency_ps":       latency * 1e12,
        "clock_logic_latency_ps": logic_latency * 1e12,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / RAW_NAME
    else:
        raise ClockError("give the raw file, or run under signoff")
    for name, value in measure(read(path)).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main(sys.argv)
