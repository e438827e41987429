# ============================================================================
# test_layout.py : channel router and placement table of the slice layout
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lovaq_comparator as slice_layout  # noqa: E402
import preamplifiers  # noqa: E402

LEVEL_NAMES = preamplifiers.LEVELS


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


def test_matched_nets_share_a_track():
    pins = [
        ("a", 1.0, 1.21, 0.0, "low"),
        ("x", 0.5, 0.71, 0.0, "low"),
        ("x", 20.0, 20.21, 0.0, "low"),
        ("b", 28.79, 29.0, 0.0, "low"),
    ]
    tracks, _ = slice_layout.assign_tracks(pins, {"a": [5.0], "b": [25.0]}, [])
    assert tracks["a"] != tracks["b"]
    tracks, _ = slice_layout.assign_tracks(pins, {"a": [5.0], "b": [25.0]}, [], [("a", "b")])
    assert tracks["a"] == tracks["b"]


def test_table_matches_netlist():
    netlist = slice_layout.read_netlist()
    placed = set()
    for name, partner, kind, w, l, ng, *_ in slice_layout.DEVICES:
        for instance in (name, partner):
            nets = netlist[instance]
            assert (nets["type"], nets["w"], nets["l"], nets["ng"]) == (kind, w, l, str(ng))
            placed.add(instance)
    assert len(placed) == 2 * len(slice_layout.DEVICES)


def region_names():
    names = [name for pair in preamplifiers.PAIRS.values() for name in pair]
    for content in preamplifiers.ROWS.values():
        names += [name for line in content["side"] for name in line[:2]]
        names += [name for stack in content["centre"] for name in stack]
    return names


def test_pairs_follow_the_netlist():
    netlist = slice_layout.read_netlist()
    expected = {"n": ({"XMN1", "XMN2"}, "nmos", "4"), "p": ({"XMP7", "XMP8"}, "pmos", "4")}
    for half, (names, kind, fingers) in expected.items():
        assert set(preamplifiers.PAIRS[half]) == names
        for name in names:
            assert (netlist[name]["type"], netlist[name]["ng"]) == (kind, fingers)


def test_named_nets_are_internal_nets_of_the_netlist():
    netlist = slice_layout.read_netlist()
    nets = {net for nets in netlist.values() for net in (nets["d"], nets["g"], nets["s"])}
    ports = {"inp", "inn", "clk", "clkb", "q", "qb", "vdd", "vss"}
    assert set(slice_layout.NAMED_NETS) <= nets - ports


def test_every_device_is_placed_once():
    netlist = slice_layout.read_netlist()
    back_end = [name for line in slice_layout.DEVICES for name in line[:2]]
    placed = back_end + region_names()
    assert sorted(placed) == sorted(netlist)
    assert not [name for name in netlist if not name.upper().startswith("XM")]


def test_region_rows_hold_their_half_and_mirror_alike():
    netlist = slice_layout.read_netlist()
    for (half, row), content in preamplifiers.ROWS.items():
        kind = preamplifiers.HALVES[half]["type"]
        for name, partner, *_ in content["side"]:
            first, second = netlist[name], netlist[partner]
            assert first["type"] == second["type"] == kind
            assert (first["w"], first["l"], first["ng"]) == (second["w"], second["l"], second["ng"])
        for lower, upper in content["centre"]:
            assert netlist[lower]["type"] == netlist[upper]["type"] == kind
            assert netlist[lower]["s"] == preamplifiers.HALVES[half]["rail"]
            assert netlist[lower]["d"] == netlist[upper]["s"]
        other = preamplifiers.ROWS[("p" if half == "n" else "n", row)]
        assert len(other["side"]) == len(content["side"]) and len(other["centre"]) == len(content["centre"])
    for half, (first, second) in preamplifiers.PAIRS.items():
        a, b = netlist[first], netlist[second]
        assert {a["g"], b["g"]} == {"inp", "inn"} and a["s"] == b["s"]
        assert a["type"] == preamplifiers.HALVES[half]["type"]


@pytest.fixture(scope="module")
def region():
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    devices = slice_layout.make_devices(drawing, netlist)
    rows = {row: [d for d in devices.values() if d.row == row] for row in slice_layout.ROWS}
    stubs = slice_layout.stub_columns(slice_layout.channel_pins(rows, "n1", "p1"),
                                      [0.8] + list(slice_layout.CROSSINGS.values()))
    planned = preamplifiers.InputRegion(drawing, netlist)
    planned.plan(stubs, list(slice_layout.CROSSINGS.items()))
    return planned, stubs


def test_stub_columns_are_mirrored(region):
    _, stubs = region
    for first, second in zip(slice_layout.INPUT_STUBS[0::2], slice_layout.INPUT_STUBS[1::2]):
        assert stubs[first] + stubs[second] == pytest.approx(slice_layout.SLICE_WIDTH)


@pytest.mark.parametrize("first, second", [("fp", "fn"), ("rp", "rn"), ("rp1", "rn1"), ("fp1", "fn1")])
def test_matched_nets_are_routed_as_mirror_images(region, first, second):
    planned, _ = region
    columns = {net: sorted((lower.level, upper.level, x) for n, x, lower, upper in planned.router.segments
                           if n == net) for net in (first, second)}
    assert columns[first]
    assert [(low, high) for low, high, _ in columns[first]] == [(low, high) for low, high, _ in columns[second]]
    for (_, _, x), (_, _, x_mirror) in zip(columns[first], columns[second]):
        assert x + x_mirror == pytest.approx(slice_layout.SLICE_WIDTH)
        assert x < slice_layout.SLICE_WIDTH / 2
    for channel in planned.channels.values():
        if channel and first in channel.tracks:
            assert channel.tracks[first] == channel.tracks[second]


def test_dummies_sit_on_the_rails(region):
    planned, _ = region
    for half, content in planned.pairs.items():
        assert {net for net, _, _ in content["dummies"]} == {preamplifiers.HALVES[half]["rail"]}
        assert len(content["dummies"]) == 2


def test_tails_reach_the_pair_sources(region):
    planned, _ = region
    for net, half in (("tn", "n"), ("tp", "p")):
        ends = {(LEVEL_NAMES[lower.level], LEVEL_NAMES[upper.level])
                for name, _, lower, upper in planned.router.segments if name == net}
        assert any(f"{half}:pair" in pair and f"{half}:row_B" in pair for pair in ends)


def test_columns_keep_apart(region):
    planned, _ = region
    columns = planned.router.columns
    for index, (net, x, low, high) in enumerate(columns):
        for other, other_x, other_low, other_high in columns[index + 1:]:
            if other != net and low <= other_high and other_low <= high:
                assert abs(x - other_x) >= preamplifiers.COLUMN_PITCH - 1e-6


@pytest.mark.parametrize("first, second, rail, gates_up", [("XMN1", "XMN2", "vss", True),
                                                          ("XMP7", "XMP8", "vdd", False)])
def test_common_centroid_pair(first, second, rail, gates_up):
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    a, b = netlist[first], netlist[second]
    reach, lines, (gates, _) = slice_layout.place_pair_common_centroid(drawing, a, b, 2.0, 10.0, rail, gates_up, 1.8)
    fingers = int(a["ng"])

    # finger order A A B B B B A A, both gate centroids on the array's centre
    owner = {x: "a" for x, _ in reach[a["g"]]}
    owner.update({x: "b" for x, _ in reach[b["g"]]})
    order = [owner[x] for x in sorted(owner)]
    assert order == ["a"] * (fingers // 2) + ["b"] * fingers + ["a"] * (fingers // 2)
    assert sorted(owner) == pytest.approx(gates)
    centre = (gates[0] + gates[-1]) / 2
    for name in ("a", "b"):
        xs = [x for x in owner if owner[x] == name]
        assert len(xs) == fingers and sum(xs) / fingers == pytest.approx(centre)

    # strips S dA S dB S dB S dA S, each drain strip between two fingers of its own device
    strips = sorted([(x, "s") for x, _ in reach[a["s"]]] + [(x, "a") for x, _ in reach[a["d"]]]
                    + [(x, "b") for x, _ in reach[b["d"]]])
    assert [name for _, name in strips] == ["s", "a", "s", "b", "s", "b", "s", "a", "s"]
    for index, (_, name) in enumerate(strips):
        if name != "s":
            assert order[index - 1] == order[index] == name

    # equal drain-strip centroids, and each drain line half its length at either height
    drains = {name: reach[nets["d"]] for name, nets in (("a", a), ("b", b))}
    for points in drains.values():
        assert len(points) == fingers // 2
        assert sum(x for x, _ in points) / len(points) == pytest.approx(centre)
    heights = {name: sorted(y for _, y in points) for name, points in drains.items()}
    assert heights["a"] == heights["b"] and heights["a"][0] != heights["a"][-1]

    # exits at one height, mirrored about the centre
    assert lines[a["d"]][2] == lines[b["d"]][2]
    assert lines[a["d"]][0] + lines[b["d"]][1] == pytest.approx(2 * centre)
    assert lines[a["d"]][1] + lines[b["d"]][0] == pytest.approx(2 * centre)
    assert len(reach[rail]) == 2
    assert not {"clk", "clkb"} & set(reach)
    assert not drawing.shorts()


def test_common_centroid_pair_refuses_two_fingers():
    netlist = slice_layout.read_netlist()
    with pytest.raises(ValueError, match="multiple of four"):
        slice_layout.place_pair_common_centroid(slice_layout.Drawing(), dict(netlist["XMN1"], ng="2"),
                                                dict(netlist["XMN2"], ng="2"), 2.0, 10.0, "vss")


def test_input_nets_share_tracks_in_channel_1(region):
    _, stubs = region
    drawing = slice_layout.Drawing()
    devices = slice_layout.make_devices(drawing, slice_layout.read_netlist())
    rows = {row: [d for d in devices.values() if d.row == row] for row in slice_layout.ROWS}
    landings = {net: [x] for net, x in stubs.items()}
    channel = slice_layout.Channel(slice_layout.channel_pins(rows, "n1", "p1"), landings, slice_layout.THROUGH_LINES,
                                   preamplifiers.MATCHED)
    for first, second in zip(slice_layout.INPUT_STUBS[0::2], slice_layout.INPUT_STUBS[1::2]):
        assert channel.tracks[first] == channel.tracks[second]


def test_lvs_schematic_holds_every_device_as_an_m_element():
    import lvs_netlist

    netlist = slice_layout.read_netlist()
    text = lvs_netlist.schematic(Path(slice_layout.NETLIST).read_text())
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "lovaq_comparator"] and lines[-1] == ".ends lovaq_comparator"
    devices = [line.split()[0] for line in lines[1:-1]]
    assert sorted(devices) == sorted("M" + name[1:] for name in netlist)
    assert not [line for line in lines if "cparasitic" in line]
    with pytest.raises(ValueError, match="subcircuit"):
        lvs_netlist.schematic("* empty\n")


def test_shared_nets_take_mirrored_columns(region):
    planned, _ = region
    for net in preamplifiers.SHARED:
        columns = sorted((lower.level, upper.level, x) for name, x, lower, upper in planned.router.segments
                         if name == net)
        for low, high, x in columns:
            mirror = slice_layout.SLICE_WIDTH - x
            assert any(abs(other - mirror) < 1e-6 for l, h, other in columns if (l, h) == (low, high))


def test_clock_columns_keep_the_wide_pitch(region):
    planned, _ = region
    columns = planned.router.columns
    for index, (net, x, low, high) in enumerate(columns):
        for other, other_x, other_low, other_high in columns[index + 1:]:
            if net != other and (net in preamplifiers.CLOCKS) != (other in preamplifiers.CLOCKS) \
                    and low <= other_high and other_low <= high:
                assert abs(x - other_x) >= preamplifiers.CLOCK_PITCH - 1e-6


def test_twisted_pair_swaps_tracks_at_the_centre():
    pins = [("a", 2.0, 2.21, 0.0, "low"), ("a", 25.0, 25.21, 9.0, "high"),
            ("b", 5.0, 5.21, 9.0, "high"), ("b", 28.0, 28.21, 0.0, "low")]
    channel = slice_layout.Channel(pins, {}, twisted=[("a", "b")])
    channel.y0 = 0.0
    assert channel.y("a", 1.0) == channel.y("b", 29.0)
    assert channel.y("b", 1.0) == channel.y("a", 29.0)
    assert channel.y("a", 1.0) != channel.y("b", 1.0)
    drawing = slice_layout.Drawing()
    channel.draw(drawing, pins)
    assert not drawing.shorts()


def test_clock_tracks_keep_a_gap():
    pins = [("clk", 1.0, 1.21, 0.0, "low"), ("a", 1.5, 1.71, 9.0, "high"), ("clk", 20.0, 20.21, 0.0, "low")]
    channel = slice_layout.Channel(pins, {}, ["clk"])
    channel.y0 = 0.0
    assert abs(channel.y("a") - channel.y("clk")) >= slice_layout.TRACK_PITCH + slice_layout.CLOCK_GAP - 1e-6


def test_gate_drop_steps_away_from_the_drain():
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    for orient in ("r0", "m90"):
        device = slice_layout.Device(drawing, "XMN21", netlist["XMN21"], 5.0, orient, "d", "n1")
        gate, drain = device.pins()
        assert abs((gate[1] + gate[2]) / 2 - (drain[1] + drain[2]) / 2) >= 0.6


def test_input_lines_change_places_at_the_centre():
    netlist = slice_layout.read_netlist()
    drawing = slice_layout.Drawing()
    region = preamplifiers.InputRegion(drawing, netlist)
    lines = region.draw_input_lines(20.0)
    assert lines["inp"]["left"].center().y == lines["inn"]["right"].center().y
    assert lines["inn"]["left"].center().y == lines["inp"]["right"].center().y
    assert lines["inp"]["left"].center().y > lines["inn"]["left"].center().y
    assert region.ports["inp"].left == 0.0
    assert lines["inn"]["left"].left > 0.0 and lines["inn"]["right"].right < slice_layout.SLICE_WIDTH
    assert not drawing.shorts()
