# ============================================================================
# flow.py : encoder place and route with the stock OpenROAD flow
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
SCRIPTS     = ROOT / "flow" / "encoder"
CONFIG      = SCRIPTS / "config.mk"
SDC         = SCRIPTS / "constraint.sdc"
TIMING      = SCRIPTS / "timing.tcl"
PLATFORM    = "ihp-sg13g2"
DESIGN      = "lovaq_encoder"
VARIANT     = "base"
CORES       = 2
TIMEOUT     = 1800
STA_TIMEOUT = 120

LIBERTY = {
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMING_CORNERS = ("slow", "fast")
FLOW_FOLDERS   = ("logs", "objects", "reports", "results")

TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns")
FIGURE_LINE    = re.compile(r"^(\w+) = (-?\d+\.\d+)$")
ANNOTATION     = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
ANTENNA_NETS   = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

# Slack beyond this means that no constrained path was found
SLACK_CEILING = 1e3


class FlowError(RuntimeError):
    pass


@dataclass
class Routed:
    results: Path
    reports: Path
    logs:    Path

    @property
    def netlist(self):
        return self.results / "6_final.v"

    @property
    def spef(self):
        return self.results / "6_final.spef"


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {home}")
    return home


def liberty(corner):
    path = flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not path.is_file():
        raise FlowError(f"{corner} Liberty not found: {path}")
    return path


# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

def route(folder):
    """Run the stock flow from RTL to the routed, extracted encoder in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    home = flow_home()

    # ORFS skips steps whose outputs exist, so a rerun starts from scratch.
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}",
               "finish"]
    log = folder / "flow.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, env=dict(os.environ, FLOW_HOME=str(home)),
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow timed out after {TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")

    tail = Path(PLATFORM) / DESIGN / VARIANT
    routed = Routed(folder / "results" / tail, folder / "reports" / tail, folder / "logs" / tail)
    for path in (routed.netlist, routed.spef):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path.name} in {routed.results}")
    return routed


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def drc_violations(report):
    """Violations in a detailed router DRC report; an empty report has none."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
            continue
        detail = count > 0 and line[:1] in ("\t", " ")
        if not detail and line.strip():
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    return count


def antenna_violations(log):
    """Net antenna violations of the last check in a detailed routing log."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise FlowError("no antenna check in the detailed routing log")
    return int(counts[-1])


def route_violations(routed):
    report = routed.reports / "5_route_drc.rpt"
    log = routed.logs / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return drc_violations(report.read_text()) + antenna_violations(log.read_text())


# ----------------------------------------------------------------------------
# Static timing, one corner a session
# ----------------------------------------------------------------------------

def run_sta(script, routed, corner, folder, log_name, extra=None):
    environment = dict(os.environ,
                       LOVAQ_LIBERTY=str(liberty(corner)),
                       LOVAQ_NETLIST=str(routed.netlist),
                       LOVAQ_SPEF=str(routed.spef),
                       LOVAQ_SDC=str(SDC),
                       **(extra or {}))
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    log = Path(folder) / log_name
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA timed out, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise FlowError(f"OpenSTA exited with {result.returncode} or wrote errors, see {log}")
    return result.stdout


def parse_timing(text, corner):
    """Slacks from the output of timing.tcl; every line must be known."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        annotation = ANNOTATION.match(line)
        if annotation:
            if int(annotation.group(1)) != 0:
                raise FlowError(f"{corner}: {line}")
            continue
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) in TIMING_FIGURES and figure.group(1) not in figures:
            value = float(figure.group(2))
            if abs(value) >= SLACK_CEILING:
                raise FlowError(f"{corner}: {figure.group(1)} of {value} ns, no constrained path")
            figures[figure.group(1)] = value
            continue
        raise FlowError(f"unparsed line in the {corner} timing report: {line!r}")
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)} in the timing report")
    return figures


def slacks(routed, corner, folder):
    paths = Path(folder) / f"timing_{corner}.rpt"
    text = run_sta(TIMING, routed, corner, folder, f"timing_{corner}.log",
                   {"LOVAQ_PATHS": str(paths)})
    return parse_timing(text, corner)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder).resolve()
    routed = route(folder)
    result = {"route_violations": route_violations(routed)}
    for corner in TIMING_CORNERS:
        corner_slacks = slacks(routed, corner, folder)
        result[f"setup_slack_{corner}_ns"] = corner_slacks["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corner_slacks["hold_slack_ns"]
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    began = time.monotonic()
    try:
        result = figures(folder)
    except FlowError as error:
        print(f"encoder flow failed: {error}", file=sys.stderr)
        return 1
    print(f"flow: {DESIGN} routed and timed in {time.monotonic() - began:.0f} s wall time")
    print(f"route_violations = {result.pop('route_violations')}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
