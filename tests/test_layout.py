# ============================================================================
# test_layout.py : channel router and placement table of the slice layout
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lovaq_comparator as slice_layout  # noqa: E402


def test_tracks_follow_vertical_constraints():
    pins = [
        ("a", 1.0, 1.21, 0.0, "low"),
        ("b", 1.1, 1.31, 9.0, "high"),
        ("b", 5.0, 5.21, 9.0, "high"),
        ("c", 3.0, 3.21, 0.0, "low"),
    ]
    tracks, spans = slice_layout.assign_tracks(pins, {}, ["clk"])
    assert tracks["a"] < tracks["b"]
    assert spans["clk"] == (0.0, slice_layout.SLICE_WIDTH)
    assert len(set(tracks.values())) >= 3


def test_tracks_share_a_line_when_apart():
    pins = [("a", 1.0, 1.21, 0.0, "low"), ("b", 9.0, 9.21, 0.0, "low")]
    tracks, _ = slice_layout.assign_tracks(pins, {}, [])
    assert tracks["a"] == tracks["b"]


def test_cyclic_constraints_are_refused():
    pins = [
        ("a", 1.0, 1.21, 0.0, "low"),
        ("b", 1.0, 1.21, 9.0, "high"),
        ("b", 5.0, 5.21, 0.0, "low"),
        ("a", 5.0, 5.21, 9.0, "high"),
    ]
    with pytest.raises(RuntimeError, match="cyclic"):
        slice_layout.assign_tracks(pins, {}, [])


def test_table_matches_netlist():
    netlist = slice_layout.read_netlist()
    placed = set()
    for name, partner, kind, w, l, ng, *_ in slice_layout.DEVICES:
        for instance in (name, partner):
            nets = netlist[instance]
            assert (nets["type"], nets["w"], nets["l"], nets["ng"]) == (kind, w, l, str(ng))
            placed.add(instance)
    assert len(placed) == 2 * len(slice_layout.DEVICES)


@pytest.mark.parametrize("first, second, gates_up", [("XMN1", "XMN2", True), ("XMP7", "XMP8", False)])
def test_common_centroid_pair(first, second, gates_up):
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    a, b = netlist[first], netlist[second]
    reach = slice_layout.place_pair_common_centroid(drawing, a, b, 2.0, 10.0, "vss", gates_up)
    fingers = int(a["ng"])
    gates_a = sorted(x for x, _ in reach[a["g"]])
    gates_b = sorted(x for x, _ in reach[b["g"]])
    assert len(gates_a) == len(gates_b) == fingers
    assert not set(gates_a) & set(gates_b)
    # same centroid for both devices
    assert sum(gates_a) / fingers == pytest.approx(sum(gates_b) / fingers)
    assert len(reach["vss"]) == 2
    assert len(reach[a["s"]]) == fingers
    assert len(reach[a["d"]]) == fingers // 2 + 1
    assert len(reach[b["d"]]) == fingers // 2
    assert not drawing.shorts()
