# ============================================================================
# yield_bench.py : yield of the model from the slices' offset spread
# ============================================================================

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lovaq import codes, thresholds
from lovaq.bench import mos_sections, parallel_runs
from lovaq.adc_ramp import RampError, settings_from_environment, standard_cells
from lovaq.model import ModelError, model_yield, write_params
from lovaq.raw import RawError

ROWS             = 20
DECKS            = 4
PARALLEL         = 4
DECK_SEED_STRIDE = 100003
INSTANCES        = 1000
PARAMS_NAME      = "yield_params.txt"


class YieldError(RuntimeError):
    pass


def mismatch_models(header):
    """Each MOS model section of the header must be its mismatch one."""
    sections = mos_sections(header)
    if not sections or not all(section.endswith("_mismatch") for section in sections):
        raise YieldError(f"{header} loads MOS sections {sections}, not mismatch ones, "
                         "so the slices would not differ")


def model_parameters(result):
    """Tap, systematic offset and sigma of each threshold over the rows."""
    if result.levels.shape[0] < 2:
        raise YieldError("a spread needs at least two rows")
    taps = result.taps.mean(axis=0)
    offsets = result.levels.mean(axis=0) - taps
    sigmas = result.levels.std(axis=0, ddof=1)
    if not np.all(sigmas > 0):
        raise YieldError("a threshold shows no spread over the rows")
    return taps, offsets, sigmas


def deck_seeds(seed):
    """Fixed mismatch seeds of the decks of one sample, the sample's own first."""
    return [seed + DECK_SEED_STRIDE * index for index in range(DECKS)]


def bisect_rows(folder, settings, plan, cells, seed):
    """The rows in several decks, run side by side.

    ngspice steps a deck at the union of its slices' switching times, which
    mismatch spreads apart, so one deck of 20 rows costs far more than four
    of five. Decks alike with one seed would draw alike, so each deck takes a
    fixed seed of its own, derived from the sample's.
    """
    size = ROWS // DECKS
    with ThreadPoolExecutor(max_workers=parallel_runs(PARALLEL, YieldError)) as pool:
        runs = [pool.submit(thresholds.measure_slices, folder, settings.header, settings.netlist,
                            cells, plan, size, f"slice_thresholds_{index + 1}", deck_seed)
                for index, deck_seed in enumerate(deck_seeds(seed))]
        parts = [run.result() for run in runs]
    return thresholds.Thresholds(levels=np.vstack([part.levels for part in parts]),
                                 taps=np.vstack([part.taps for part in parts]),
                                 decisions=np.vstack([part.decisions for part in parts]),
                                 delay=max(part.delay for part in parts))


def run(settings, seed):
    folder = settings.folder
    folder.mkdir(parents=True, exist_ok=True)
    mismatch_models(settings.header)
    plan = thresholds.Plan.like(settings.plan, bias_start=thresholds.BIAS_START)

    began = time.monotonic()
    result = bisect_rows(folder, settings, plan, standard_cells(), seed)
    bisection = time.monotonic() - began
    taps, offsets, sigmas = model_parameters(result)
    params = folder / PARAMS_NAME
    write_params(params, taps, offsets, sigmas, result.delay * 1e9)

    began = time.monotonic()
    draws = model_yield(folder / "model", params, INSTANCES, seed)
    drawing = time.monotonic() - began

    print(f"yield: {ROWS} rows of 15 slices bisected at corner {settings.corner} in "
          f"{bisection:.0f} s, {INSTANCES} model draws with seed {seed} in {drawing:.0f} s")
    for k in range(codes.THRESHOLDS.size):
        print(f"sigma_{k + 1}_mv = {sigmas[k] * 1e3:.3f}")
        print(f"offset_{k + 1}_mv = {offsets[k] * 1e3:.3f}")
    print(f"sigma_max_mv = {sigmas.max() * 1e3:.3f}")
    print(f"unresolved_windows = {int(np.count_nonzero(result.decisions == 0))}")
    print(f"worst_dnl_lsb = {draws['worst_dnl_lsb']:.4f}")
    print(f"missing_instances = {draws['missing_instances']}")
    print(f"failing_instances = {draws['failing_instances']}")
    print(f"yield_pct = {draws['yield_pct']:.2f}")


def sample_seed(environment=os.environ):
    """The model draws take the sample's own fixed seed."""
    text = environment.get("SIGNOFF_SEED", "")
    if not text.strip().lstrip("-").isdigit():
        raise YieldError(f"SIGNOFF_SEED is '{text}', not an integer")
    return int(text)


def main():
    try:
        run(settings_from_environment(), sample_seed())
    except (YieldError, thresholds.ThresholdError, ModelError, RampError, RawError,
            OSError) as error:
        print(f"yield failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
