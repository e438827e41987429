# ============================================================================
# test_layout.py : placement table, pairs and routes of the slice layout
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402

import lovaq_comparator as slice_layout  # noqa: E402
import lvs_netlist  # noqa: E402
import primitives  # noqa: E402

NETLIST = Path(slice_layout.NETLIST).read_text()


@pytest.fixture(scope="module")
def piece(tmp_path_factory):
    return slice_layout.build(str(tmp_path_factory.mktemp("gds") / "slice.gds"))


def edited(tmp_path, old, new):
    assert old in NETLIST
    path = tmp_path / "edited.spice"
    path.write_text(NETLIST.replace(old, new, 1))
    return str(path)


def test_every_device_is_drawn_once_at_its_size(piece):
    netlist = slice_layout.read_netlist()
    slice_layout.check_placement(netlist, piece.placed)
    assert sorted(entry[0] for entry in piece.placed) == sorted(netlist)
    with pytest.raises(ValueError, match="not as in the netlist"):
        slice_layout.check_placement(netlist, [entry if entry[0] != "XMN3" else ("XMN3", "nmos", 9.0, "1u", 3)
                                               for entry in piece.placed])


def test_table_partners_are_mirror_images_in_the_netlist():
    netlist = slice_layout.read_netlist()
    for name, partner, *_ in slice_layout.DEVICES:
        if partner:
            left, right = netlist[name], netlist[partner]
            assert slice_layout.mirror_nets([left["d"], left["g"], left["s"]]) == [right["d"], right["g"], right["s"]]
            assert (left["w"], left["l"], left["ng"]) == (right["w"], right["l"], right["ng"])


def test_nets_are_drawn_as_mirror_images(piece):
    """Exact mirror images, except where a pair's array or a crossing sets one net's shape against the other's."""
    drawing = piece.drawing
    mirror = db.ICplxTrans(1.0, 180.0, True, int(round(slice_layout.WIDTH / drawing.layout.dbu)), 0)
    uneven = {"dp", "ep"} | {row[0] for row in slice_layout.CROSSINGS}
    uneven |= {slice_layout.PARTNERS[net] for net in uneven}
    checked = set()
    for (layer, net), region in drawing.wiring.items():
        if net in uneven or not (net in slice_layout.PARTNERS or net in ("clk", "clkb", "inp")):
            continue
        other = drawing.wiring.get((layer, slice_layout.PARTNERS.get(net, net)), db.Region())
        assert (region.merged().transformed(mirror) ^ other.merged()).is_empty(), (layer, net)
        checked.add(net)
    assert {"fp", "rp1", "fps", "rp1s", "rp", "fp1", "xn", "clk", "clkb"} <= checked


@pytest.mark.parametrize("first, second, order", [("XMN1", "XMN2", "abba"), ("XMP11", "XMP12", "aabbbbaa")])
def test_common_centroid_pair(first, second, order):
    netlist = slice_layout.read_netlist()
    drawing = primitives.Drawing("pair", 10.0)
    kind = netlist[first]["type"]
    pair = {"a": netlist[first], "b": netlist[second]}
    geometry = primitives.centroid_pair(drawing, kind, pair, 10.0, 2.0, "vss", "outer")
    assert "".join(geometry["order"]) == order
    for side in "ab":
        xs = [index for index, owner in enumerate(geometry["order"]) if owner == side]
        assert sum(xs) / len(xs) == pytest.approx((len(order) - 1) / 2)
        w, l, ng = geometry["drawn"][side]
        assert (w, l, str(ng)) == (primitives.micron(pair[side]["w"]), pair[side]["l"], pair[side]["ng"])
    pins = geometry["pins"]
    assert {net for kind_of, net, *_ in pins if kind_of == "bar"} == {"vss", pair["a"]["g"], pair["b"]["g"]}
    assert {net for kind_of, net, *_ in pins if kind_of == "strip"} == {pair["a"]["s"]}
    assert not {"clk", "clkb"} & {net for _, net, *_ in pins}
    assert not drawing.shorts()
    with pytest.raises(ValueError, match="common-centroid"):
        primitives.centroid_pair(drawing, kind, {"a": pair["a"], "b": netlist["XMN3"]}, 10.0, 2.0, "vss", "outer")


def test_cascode_gates_of_the_nmos_pair_have_one_named_route(piece):
    gate = slice_layout.NMOS_CASCODE_GATE
    assert slice_layout.CASCODE_GATE_N[0] == gate == "vdd"
    netlist = slice_layout.read_netlist()
    assert netlist["XMN4"]["g"] == netlist["XMN5"]["g"] == gate
    bars = [pin for pin in piece.pins["ncas"] if pin[0] == "bar" and pin[1] == gate]
    assert len(bars) == 2
    assert bars[0][2] + bars[1][2] == pytest.approx(slice_layout.WIDTH)


def test_ports_are_labelled_on_metal(tmp_path):
    gds = tmp_path / "slice.gds"
    slice_layout.build(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    texts = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 2:
            texts |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert set(slice_layout.PORTS) <= texts


def test_a_wire_estimate_is_refused():
    with pytest.raises(ValueError, match="no layout for the line"):
        slice_layout.read_netlist(str(CASES / "wire_estimate.spice"))


def test_a_missing_or_extra_device_is_refused(tmp_path):
    without = edited(tmp_path, "XMP57 done  ndone vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1\n", "")
    with pytest.raises(ValueError, match="XMP57 is in the placement table but not in the netlist"):
        slice_layout.build(str(tmp_path / "a.gds"), without)
    extra = edited(tmp_path, ".ends lovaq_comparator", "XMN99 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends lovaq_comparator")
    with pytest.raises(ValueError, match=r"devices not placed: \['XMN99'\]"):
        slice_layout.build(str(tmp_path / "b.gds"), extra)


def test_a_partner_of_another_size_is_refused(tmp_path):
    other = edited(tmp_path, "XMP2  fn    clk   vdd   vdd sg13_lv_pmos  w=1u", "XMP2  fn    clk   vdd   vdd sg13_lv_pmos  w=2u")
    with pytest.raises(ValueError, match="XMP2 is not the mirror image of XMP1"):
        slice_layout.build(str(tmp_path / "c.gds"), other)


def test_lvs_schematic_holds_every_device_as_a_primitive():
    netlist = slice_layout.read_netlist()
    lines = lvs_netlist.schematic(NETLIST).splitlines()
    assert lines[0].split()[:2] == [".subckt", "lovaq_comparator"] and lines[-1] == ".ends lovaq_comparator"
    assert sorted(line.split()[0][1:] for line in lines[1:-1]) == sorted(name[1:] for name in netlist)
    assert {line[0] for line in lines[1:-1]} == {"M", "C", "R"}
    with pytest.raises(ValueError, match="subcircuit"):
        lvs_netlist.schematic("* empty\n")
