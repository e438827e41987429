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


# ----------------------------------------------------------------------------
# Floorplan and router
# ----------------------------------------------------------------------------

def test_halves_are_mirror_images():
    top, bottom = input_stage.half_frame("n"), input_stage.half_frame("p")
    assert top[0] + bottom[0] == pytest.approx(2 * input_stage.AXIS)
    # the upper rail row sits 0.2 um higher, under the back end's vss rail
    assert top[1] - input_stage.AXIS == pytest.approx(input_stage.AXIS - bottom[1] + 0.2)
    lanes_top = input_stage.lane_ys("n", 2.66, 2.58)
    lanes_bottom = input_stage.lane_ys("p", 2.66, 2.58)
    assert len(lanes_bottom) > 0 and len(lanes_top) >= len(lanes_bottom)
    for high, low in zip(lanes_top, lanes_bottom):
        assert high + low == pytest.approx(2 * input_stage.AXIS)


def test_router_joins_columns_with_a_lane():
    drawing = slice_layout.Drawing()
    router = input_stage.Router(drawing, [5.0, 5.45])
    router.route("a", [(2, 2.0, 3.0, 3.0), (1, 8.0, 9.0, 7.0)])
    router.route("b", [(2, 2.0, 3.0, 4.0), (2, 8.0, 9.0, 4.0)])
    assert [lane[0] for lane in router.lanes] == ["a", "b"]
    assert router.lanes[0][1] != router.lanes[1][1]
    for net, x, y0, y1 in router.columns:
        for other, other_x, o0, o1 in router.columns:
            if other != net and y0 <= o1 and o0 <= y1:
                assert abs(x - other_x) >= input_stage.COLUMN_SPACE - 1e-6
    assert not drawing.shorts()


def test_router_reports_a_crowded_spot():
    drawing = slice_layout.Drawing()
    router = input_stage.Router(drawing, [5.0])
    router.route("a", [(2, 2.0, 2.0, 3.0), (2, 9.0, 9.0, 3.0)])
    with pytest.raises(RuntimeError, match="no free column"):
        router.route("b", [(2, 2.2, 2.2, 4.0)])


def test_rail_is_reached_without_a_lane():
    drawing = slice_layout.Drawing()
    router = input_stage.Router(drawing, [5.0])
    rail = (1, 0.0, slice_layout.SLICE_WIDTH, 9.0)
    router.route("vss", [(1, 3.0, 3.0, 4.0), (1, 12.0, 12.0, 4.0)], link=rail)
    assert router.lanes == []
    assert sorted(x for _, x, _, _ in router.columns) == [3.0, 12.0]


SMALL_STAGE = """\
XMN1  fp    inp   tn    vss sg13_lv_nmos  w=4u    l=1.2u  ng=2
XMN2  fn    inn   tn    vss sg13_lv_nmos  w=4u    l=1.2u  ng=2
XMN3  tn    bn    vss   vss sg13_lv_nmos  w=8u    l=2u    ng=4
XMN4  bn    bn    vss   vss sg13_lv_nmos  w=2u    l=1u    ng=1
XR1   bp    bn    vss   rppd w=0.5u l=8u b=0
XMP1  gp    inn   tp    vdd sg13_lv_pmos  w=4u    l=0.5u  ng=2
XMP2  gn    inp   tp    vdd sg13_lv_pmos  w=4u    l=0.5u  ng=2
XMP3  tp    bp    vdd   vdd sg13_lv_pmos  w=8u    l=1u    ng=4
XMP4  bp    bp    vdd   vdd sg13_lv_pmos  w=2u    l=1u    ng=1
"""

SMALL_PLACEMENT = [
    ("XMN1", "XMN2", "n", "pair", None, 0),
    ("XR1",  None,   "n", "pair", 2.6,  4),
    ("XMN4", None,   "n", "rail", 7.9,  0),
    ("XMN3", None,   "n", "rail", None, 0),
    ("XMP1", "XMP2", "p", "pair", None, 0),
    ("XMP4", None,   "p", "rail", 8.7,  0),
    ("XMP3", None,   "p", "rail", None, 0),
]


def test_floorplan_draws_and_passes_own_rules(tmp_path):
    placed = {name for line in slice_layout.DEVICES for name in line[:2]}
    with open(slice_layout.NETLIST) as handle:
        back_end = [line for line in handle if line.split() and line.split()[0] in placed]
    netlist = tmp_path / "stage.spice"
    netlist.write_text(".subckt lovaq_comparator inp inn clk clkb q qb vdd vss\n" + SMALL_STAGE
                       + "".join(back_end) + ".ends lovaq_comparator\n")
    gds = tmp_path / "stage.gds"
    order = ["inp", "inn", "vss", "vdd", "bn", "bp", "gn", "gp", "fn", "fp", "tn", "tp"]
    sides = {"inp": "right", "inn": "right", "fp": "left", "gp": "left"}
    height = slice_layout.build(str(gds), str(netlist), (SMALL_PLACEMENT, order, sides))
    assert height == pytest.approx(44.7)
    import rules
    assert rules.check(str(gds)) == dict.fromkeys(rules.check(str(gds)), 0)


def test_input_devices_keep_off_the_clocks():
    devices = {"XMN1": device("nmos", "4u", "1.2u", 2, d="fp", g="inp", s="tn")}
    input_stage.check_input_devices(devices)
    devices["XMN5"] = device("nmos", "4u", "1.2u", 2, d="clk", g="inp", s="clk")
    with pytest.raises(ValueError, match="XMN5"):
        input_stage.check_input_devices(devices)
