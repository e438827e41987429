# ============================================================================
# encoder_bench.py : the encoder's own Icarus bench behind the model
# ============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

from lovaq import codes, model

BENCH        = model.ROOT / "benches" / "encoder_tb.sv"
PARAMS_NAME  = "ideal.params"
IMAGE_NAME   = "encoder_tb.vvp"
LOG_NAME     = "encoder_tb.log"
DELAY_NS     = 1.5
TIMEOUT      = 300
CHECK_COUNTS = {"ramp_checks": 170, "directed_checks": 261, "random_checks": 2000,
                "reset_checks": 11}
FIGURES      = ["failures", "reset_unknowns"]


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)

    # Ideal levels with the slowest decision time
    params = model.write_params(folder / PARAMS_NAME, codes.THRESHOLDS, np.zeros(codes.CODES - 1),
                                np.zeros(codes.CODES - 1), DELAY_NS)

    began = time.monotonic()
    image = model.compile_bench(folder, BENCH, IMAGE_NAME)
    compiled = time.monotonic()
    log = model.run_tool(["vvp", "-n", str(image), f"+params={params.resolve()}"], folder, LOG_NAME,
                     TIMEOUT)
    finished = time.monotonic()

    # A bench that stops early must not pass on a short count of checks
    found = model.figures(log, list(CHECK_COUNTS) + FIGURES)
    for name, count in CHECK_COUNTS.items():
        if found[name] != count:
            raise model.ModelError(f"{name} = {found[name]:.0f}, the bench holds {count}")

    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"encoder bench: compile {compiled - began:.1f} s, run {finished - compiled:.1f} s")
    for name in CHECK_COUNTS:
        print(f"{name} = {found[name]:.0f}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.0f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("encoder_bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        run(Path(folder))
    except (model.ModelError, OSError) as error:
        print(f"encoder_bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
