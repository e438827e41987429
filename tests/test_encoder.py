# ============================================================================
# test_encoder.py : Icarus smoke test of the thermometer encoder
# ============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECKS = 16


def run_smoke(tmp_path):
    image = tmp_path / "encoder_smoke.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "rtl" / "lovaq_encoder.sv"),
         str(ROOT / "tests" / "cases" / "encoder_smoke.sv")],
        check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(image)], check=True,
                            capture_output=True, text=True, timeout=60)
    return result.stdout


def count(name, log):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once:\n{log}"
    return int(found[0])


def test_directed_patterns(tmp_path):
    log = run_smoke(tmp_path)
    assert count("failures", log) == 0, log
    assert count("unknowns", log) == 0, log


def test_every_check_ran(tmp_path):
    log = run_smoke(tmp_path)
    assert len(re.findall(r"^(ok|FAIL|UNKNOWN) ", log, re.MULTILINE)) == CHECKS, log
