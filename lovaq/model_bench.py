# ============================================================================
# model_bench.py : the model's linearity with mismatch off
# ============================================================================

import sys
import time

import numpy as np

from lovaq import codes, thresholds
from lovaq.adc_ramp import RampError, settings_from_environment, standard_cells
from lovaq.model import ModelError, model_yield, write_params
from lovaq.raw import RawError

PARAMS_NAME = "model_params.txt"
SEED        = 1


def run(settings):
    folder = settings.folder
    folder.mkdir(parents=True, exist_ok=True)
    plan = thresholds.Plan.like(settings.plan, bias_start=thresholds.BIAS_START)

    began = time.monotonic()
    result = thresholds.measure_slices(folder, settings.header, settings.netlist,
                                       standard_cells(), plan, 1)
    bisection = time.monotonic() - began
    taps = result.taps[0]
    offsets = result.levels[0] - taps

    # One instance with zero sigma is the model with mismatch off
    params = folder / PARAMS_NAME
    write_params(params, taps, offsets, np.zeros(taps.size), result.delay * 1e9)
    sweep = model_yield(folder / "model", params, 1, SEED)

    print(f"model: 15 slices bisected at corner {settings.corner} in {bisection:.0f} s")
    for k in range(codes.THRESHOLDS.size):
        print(f"tap_{k + 1}_v = {taps[k]:.5f}")
        print(f"level_{k + 1}_v = {result.levels[0, k]:.5f}")
    print(f"model_delay_ns = {result.delay * 1e9:.4f}")
    print(f"model_missing_codes = {sweep['missing_instances']}")
    print(f"model_dnl_lsb = {sweep['worst_dnl_lsb']:.4f}")


def main():
    try:
        run(settings_from_environment())
    except (thresholds.ThresholdError, ModelError, RampError, RawError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
