# ============================================================================
# ladder.py : ladder tap errors and slowest-mode settling
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lovaq.codes import THRESHOLDS
from lovaq.raw import read

TAPS = len(THRESHOLDS)
RAW_NAME = "ladder.raw"
MIDDLE = (TAPS + 1) // 2
RESIDUE_DELAY = 2e-9
FIT_START, FIT_STOP = 1e-9, 3e-9
STEADY = 0.1e-3


class LadderError(ValueError):
    pass


def taps(data):
    if "time" not in data:
        raise LadderError("no time vector")
    time = np.asarray(data["time"], dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise LadderError("time vector is too short or not increasing")
    waves = []
    for k in range(1, TAPS + 1):
        key = f"v(tap{k})" if f"v(tap{k})" in data else f"tap{k}"
        if key not in data:
            raise LadderError(f"no vector for tap {k}")
        wave = np.asarray(data[key], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise LadderError(f"vector of tap {k} is garbled")
        waves.append(wave)
    return time, np.array(waves)


def measure(data):
    time, waves = taps(data)

    # Resting taps against the ideal thresholds
    rest = waves[:, 0]
    errors = (rest - THRESHOLDS) * 1e3
    deviation = waves - rest[:, None]

    # Each tap's peak deviation, which must come after a quiet start
    peaks = np.argmax(np.abs(deviation), axis=1)
    for k, peak in enumerate(peaks):
        quiet = np.abs(deviation[k, :peak // 2 + 1]).max()
        if peak == 0 or quiet > STEADY:
            raise LadderError(f"tap {k + 1} is not at rest before the kick")
    peak_values = deviation[np.arange(TAPS), peaks]
    if np.any(np.abs(peak_values) < 10 * STEADY):
        raise LadderError("the kick moves some tap by less than 1 mV")

    # Share of each tap's kick left a fixed delay after its peak
    residues = []
    for k in range(TAPS):
        moment = time[peaks[k]] + RESIDUE_DELAY
        if moment > time[-1]:
            raise LadderError("the run ends before the residue is taken")
        residues.append(np.interp(moment, time, deviation[k]) / peak_values[k])
    residue = max(residues) * 100

    # Slowest mode from the middle tap's decay
    peak_time = time[peaks[MIDDLE - 1]]
    window = (time >= peak_time + FIT_START) & (time <= peak_time + FIT_STOP)
    if time[-1] < peak_time + FIT_STOP or np.count_nonzero(window) < 5:
        raise LadderError("the run ends before the decay is fitted")
    decay = deviation[MIDDLE - 1, window] / peak_values[MIDDLE - 1]
    if np.any(decay <= 0):
        raise LadderError("the middle tap's decay changes sign")
    slope = np.polyfit(time[window], np.log(decay), 1)[0]
    if not slope < 0:
        raise LadderError("the middle tap does not decay")

    return {
        "ladder_tap_error_mv":   np.abs(errors).max(),
        "ladder_tap1_error_mv":  errors[0],
        "ladder_tap15_error_mv": errors[-1],
        "ladder_tau_ns":         -1 / slope * 1e9,
        "ladder_residue_pct":    residue,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / RAW_NAME
    else:
        raise LadderError("give the raw file, or run under signoff")
    for name, value in measure(read(path)).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main(sys.argv)
