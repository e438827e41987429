# ============================================================================
# encoder_power.py : encoder power from Yosys and OpenSTA
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
RTL      = ROOT / "rtl" / "lovaq_encoder.sv"
SCRIPTS  = ROOT / "flow" / "power"
PERIOD   = 4.0
ACTIVITY = 0.5
TIMEOUT  = 120


class EncoderPowerError(RuntimeError):
    pass


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EncoderPowerError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
        "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not path.is_file():
        raise EncoderPowerError(f"typical Liberty not found: {path}")
    return path


def _run(command, folder, log_name, environment):
    log = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise EncoderPowerError(f"{command[0]} timed out, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise EncoderPowerError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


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
    """Power of the synthesised encoder at 1.2 V typical, 250 MHz, in mW.

    The netlist carries no wires until the routed flow exists, so the figure
    holds the cells' internal, pin and leakage power alone.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "lovaq_encoder.synth.v"
    environment = dict(os.environ,
                       LOVAQ_LIBERTY=str(liberty()),
                       LOVAQ_RTL=str(RTL),
                       LOVAQ_NETLIST=str(netlist),
                       LOVAQ_PERIOD_NS=f"{PERIOD}",
                       LOVAQ_ACTIVITY=f"{ACTIVITY}")

    # Synthesis
    _run(["yosys", "-q", "-c", str(SCRIPTS / "synth.tcl")], folder, "encoder_synth.log",
         environment)
    text = netlist.read_text() if netlist.is_file() else ""
    flops = len(re.findall(r"^\s*sg13g2_dfrbpq?_\d+\s", text, re.MULTILINE))
    if flops != 4:
        raise EncoderPowerError(f"synthesised encoder has {flops} output flops, not 4")

    # Power
    report = _run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPTS / "power.tcl")],
                  folder, "encoder_power.log", environment)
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
