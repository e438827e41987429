# ============================================================================
# test_rules.py : LU.b and wide-metal spacing checks on written layouts
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"
RULES = ROOT / "layout" / "rules.py"

sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402

import kit  # noqa: E402
import rules  # noqa: E402

RULE_NAMES = ["LU.b"] + [entry[0] for entry in rules.WIDE_SPACING]


def read_case(path):
    """Rectangles (layer.purpose x0 y0 x1 y1 in um) and expected counts of a case file."""
    rectangles = []
    expected = dict.fromkeys(RULE_NAMES, 0)
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "expect":
            expected[fields[1]] = int(fields[2])
        else:
            rectangles.append((fields[0], *(float(value) for value in fields[1:5])))
    return rectangles, expected


def write_case(path, gds):
    """Writes a case into a GDS and returns its expected counts."""
    layers = kit.layer_map()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    rectangles, expected = read_case(path)
    for name, x0, y0, x1, y1 in rectangles:
        number, datatype = layers[name]
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(gds))
    return expected


def run_rules(gds):
    result = subprocess.run([sys.executable, str(RULES), str(gds)], capture_output=True, text=True,
                            cwd=ROOT, timeout=120)
    counts = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in RULE_NAMES:
            counts[fields[0]] = int(fields[1])
    return result.returncode, counts, result


@pytest.mark.parametrize("case", sorted(p.stem for p in CASES.glob("*.txt")))
def test_case(case, tmp_path):
    gds = tmp_path / f"{case}.gds"
    expected = write_case(CASES / f"{case}.txt", gds)
    code, counts, result = run_rules(gds)
    assert counts == expected, result.stdout + result.stderr
    assert code == (1 if any(expected.values()) else 0)


def test_cases_cover_every_outcome():
    expected = [read_case(path)[1] for path in CASES.glob("*.txt")]
    assert any(not any(counts.values()) for counts in expected)
    assert any(counts["LU.b"] for counts in expected)
    assert any(counts[name] for counts in expected for name in RULE_NAMES[1:])


def test_missing_file(tmp_path):
    code, counts, result = run_rules(tmp_path / "absent.gds")
    assert code == 2 and not counts
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    gds = tmp_path / "whole.gds"
    write_case(CASES / "lub_far.txt", gds)
    data = gds.read_bytes()
    broken = tmp_path / "broken.gds"
    broken.write_bytes(data[: len(data) // 2])
    code, counts, _ = run_rules(broken)
    assert code == 2 and not counts
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    code, counts, _ = run_rules(noise)
    assert code == 2 and not counts


def test_drawn_slice(tmp_path):
    gds = tmp_path / "lovaq_comparator.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "lovaq_comparator.py"), str(gds)],
                   check=True, cwd=ROOT, capture_output=True, timeout=300)
    code, counts, result = run_rules(gds)
    assert code == 0, result.stdout
    assert counts == dict.fromkeys(RULE_NAMES, 0)
