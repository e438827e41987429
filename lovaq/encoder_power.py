# ============================================================================
# encoder_power.py : routed encoder power from OpenSTA
# ============================================================================

import os
import re
import sys
from pathlib import Path

from lovaq import flow

ROOT     = Path(__file__).resolve().parents[1]
SCRIPT   = flow.SCRIPTS / "power.tcl"
ACTIVITY = 0.5


class EncoderPowerError(RuntimeError):
    pass


def total_power_w(report):
    """Total power in watts from an OpenSTA report_power listing."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", report, re.MULTILINE)
    if not match:
        raise EncoderPowerError("no Total line in the power report")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if not total > 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise EncoderPowerError(f"inconsistent power total {total} W")
    return total


def encoder_power_mw(folder):
    """Power of the routed encoder with its parasitics at 1.2 V typical, 250 MHz, in mW.

    The stock flow runs afresh in the subfolder flow of folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        routed = flow.route(folder / "flow")
        report = flow.run_sta(SCRIPT, routed, "typical", folder, "encoder_power.log",
                              {"LOVAQ_ACTIVITY": f"{ACTIVITY}"})
    except flow.FlowError as error:
        raise EncoderPowerError(str(error)) from None
    return total_power_w(report) * 1e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_power"))
    try:
        power = encoder_power_mw(folder)
    except EncoderPowerError as error:
        print(f"encoder power failed: {error}", file=sys.stderr)
        return 1
    print(f"power_encoder_mw = {power:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
