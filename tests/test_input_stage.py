# ============================================================================
# test_input_stage.py : input-region helpers of the slice layout
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import input_stage  # noqa: E402
import lovaq_comparator as slice_layout  # noqa: E402


def device(kind, w, l, ng, d="dn", g="gn", s="sn"):
    return {"d": d, "g": g, "s": s, "type": kind, "w": w, "l": l, "ng": str(ng)}


@pytest.mark.parametrize("kind, w, l, ng", [("nmos", "4u", "1.2u", 2), ("nmos", "8u", "2u", 4),
                                            ("pmos", "6u", "1u", 2), ("pmos", "16u", "2u", 4)])
def test_fingers_land_on_own_lines(kind, w, l, ng):
    drawing = slice_layout.Drawing()
    landings, width = input_stage.place_fingers(drawing, "X1", device(kind, w, l, ng), 2.0, 5.0, True)
    assert width > ng * float(l[:-1])
    pieces = {net: landings.of(net) for net in ("dn", "gn", "sn")}
    assert [p[0] for p in pieces["gn"]] == [1]
    assert [p[0] for p in pieces["sn"]] == [2] and [p[0] for p in pieces["dn"]] == [2]
    # source line nearest the rail side, gate bar beyond the far edge
    assert pieces["sn"][0][3] < pieces["dn"][0][3] < pieces["gn"][0][3]
    assert not drawing.shorts()


def test_fingers_source_on_rail_has_no_line():
    drawing = slice_layout.Drawing()
    landings, _ = input_stage.place_fingers(drawing, "X1", device("nmos", "8u", "2u", 4, s="vss"), 2.0, 5.0,
                                            False, rail="vss")
    assert landings.of("vss") == []
    assert landings.of("dn")[0][3] < 5.0
    assert ("Metal1.drawing", "vss") in drawing.wiring
    assert not drawing.shorts()


def test_diode_connected_fingers():
    drawing = slice_layout.Drawing()
    landings, _ = input_stage.place_fingers(drawing, "X1", device("pmos", "4u", "1u", 2, d="bp", g="bp", s="vdd"),
                                            2.0, 5.0, True, rail="vdd")
    assert sorted(p[0] for p in landings.of("bp")) == [1, 2]
    assert not drawing.shorts()


def test_narrow_fingers_are_refused():
    drawing = slice_layout.Drawing()
    with pytest.raises(ValueError, match="no room"):
        input_stage.place_fingers(drawing, "X1", device("nmos", "1.6u", "1u", 2), 2.0, 5.0, True)


@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_folded_rppd(segments):
    drawing = slice_layout.Drawing()
    landings = input_stage.place_rppd(drawing, "ra", "rb", 12.0, segments, 2.0, 5.0)
    (a,), (b,) = landings.of("ra"), landings.of("rb")
    assert a[1] == pytest.approx(2.25)
    assert b[1] == pytest.approx(2.25 + (segments - 1) * input_stage.RPPD_PITCH)
    # an odd count ends at the far head
    assert (b[3] > a[3]) == (segments % 2 == 1)
    assert len(list(drawing.top.each_inst())) == segments
    assert not drawing.shorts()


def test_column_must_meet_its_pieces():
    drawing = slice_layout.Drawing()
    with pytest.raises(ValueError, match="misses"):
        input_stage.column(drawing, "a", 5.0, [(2, 1.0, 2.0, 3.0)])
    input_stage.column(drawing, "a", 1.5, [(2, 1.0, 2.0, 3.0), (1, 1.5, 1.5, 6.0)])
    assert ("Metal3.drawing", "a") in drawing.wiring
