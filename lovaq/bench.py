# ============================================================================
# bench.py : clocking and ngspice runs of the command benches
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

SIMULATOR_FAULTS = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"simulation interrupted|too many iterations",
    re.IGNORECASE | re.MULTILINE)

# ngspice warns of a singular matrix when the first Newton step of an
# operating point meets nodes that only off devices and capacitors reach,
# and then solves it by gmin or source stepping. Such a warning is accepted
# only as often as a stepping run is reported complete.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)

# KLU for the transient decks of the command benches. It breaks .noise, which
# none of them runs.
SOLVER = ".options klu"


@dataclass(frozen=True)
class Clocking:
    vdd: float
    fsample: float
    vrefp: float
    vrefn: float

    @property
    def period(self):
        return 1.0 / self.fsample

    @property
    def first_edge(self):
        """clk_in rises half a period in, so the driver starts from a settled low."""
        return 0.5 * self.period

    def edge(self, index):
        """Rising edge of clk_in number index, counted from 0."""
        return self.first_edge + index * self.period


def parallel_runs(default, error, environment=os.environ):
    """ngspice runs that one command bench keeps going at once.

    LOVAQ_NGSPICE_RUNS lowers the bench's own count on a machine shared with
    other work; it never raises it.
    """
    text = environment.get("LOVAQ_NGSPICE_RUNS", "").strip()
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise error(f"LOVAQ_NGSPICE_RUNS is '{text}', not a positive integer")
    return min(default, int(text))


def mos_sections(header):
    """The MOS corner sections that a signoff header loads, in order."""
    return [line.split()[-1] for line in Path(header).read_text().splitlines()
            if line.lower().startswith(".lib") and "cornermos" in line.lower()]


def simulator_fault(text):
    """The first fault that an ngspice log reports, or None."""
    fault = SIMULATOR_FAULTS.search(text)
    if fault:
        return fault.group(0).strip()
    if len(SINGULAR.findall(text)) > len(STEPPING_DONE.findall(text)):
        return "singular matrix"
    return None


def run_batch(folder, deck_name, raw_name, log_name, timeout, error):
    """Run one deck in folder; any failure raises error with the log's name."""
    folder = Path(folder)
    log, raw = folder / log_name, folder / raw_name
    if raw.exists():
        raw.unlink()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise error(f"ngspice timed out after {timeout} s, see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}, see {log}")
    fault = simulator_fault(text)
    if fault:
        raise error(f"ngspice reported '{fault}', see {log}")
    if not raw.is_file():
        raise error(f"ngspice wrote no {raw_name}, see {log}")
    return raw
