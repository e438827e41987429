# ============================================================================
# test_clock.py : known-answer tests of the clock measurements
# ============================================================================

import numpy as np
import pytest

from lovaq import clock
from lovaq.clock import ClockError, measure
from lovaq.raw import RawError, read

VDD = 1.2
PERIOD = 4e-9
CYCLES = 6
STEP = 1e-12
FIRST_EDGE = 1e-9
TIME = np.arange(0, CYCLES * PERIOD + STEP / 2, STEP)


def ramp(mids, durations, rising):
    """Levels of a clock whose edges pass mid-rail at mids, 10 to 90 % in durations."""
    wave = np.zeros_like(TIME) if rising[0] else np.full_like(TIME, VDD)
    for mid, duration, up in zip(mids, durations, rising):
        full = duration / 0.8
        share = np.clip((TIME - mid) / full + 0.5, 0, 1)
        start = wave[np.searchsorted(TIME, mid - full)]
        target = VDD if up else 0.0
        after = TIME >= mid - full / 2
        wave[after] = start + (target - start) * share[after]
    return wave


def phase(delay, rise, fall, inverted=False):
    mids, durations, rising = [], [], []
    for n in range(CYCLES):
        for half, duration, up in ((0, rise, True), (PERIOD / 2, fall, False)):
            mids.append(FIRST_EDGE + n * PERIOD + half + delay)
            durations.append(duration)
            rising.append(up != inverted)
    return ramp(mids, durations, rising)


def waves(edge=None, slice_delay=None, crossing=None, current=-1.5e-3):
    """Synthetic run: 60/70 ps CLK and 50/55 ps CLKB edges, CLKB 3 ps late."""
    edge = edge or {}
    slice_delay = slice_delay or {}
    crossing = crossing or {}
    data = {"time": TIME, "v(vdd_clock)": np.full_like(TIME, VDD), "i(vclock)": np.full_like(TIME, current)}
    for k in range(1, 16):
        delay = slice_delay.get(k, 0.0)
        rise, fall = edge.get(("clk", k), (60e-12, 70e-12))
        data[f"v(clk{k})"] = phase(delay, rise, fall)
        rise, fall = edge.get(("clkb", k), (50e-12, 55e-12))
        skew = crossing.get(k, 3e-12)
        data[f"v(clkb{k})"] = phase(delay + skew, rise, fall, inverted=True)
    data["v(clk_in)"] = phase(-250e-12, 100e-12, 100e-12)
    data["v(clk_logic)"] = phase(10e-12, 40e-12, 40e-12)
    return data


def write_raw(path, data):
    names = list(data)
    lines = ["Title: * known answer", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {TIME.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([data[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_plain_run():
    figures = measure(waves())
    assert figures["clock_edge_ps"] == pytest.approx(70, abs=0.5)
    assert figures["clock_crossing_skew_ps"] == pytest.approx(3, abs=0.2)
    assert figures["clock_slice_skew_ps"] == pytest.approx(0, abs=0.2)
    assert figures["clock_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["clock_latency_ps"] == pytest.approx(250, abs=0.5)
    assert figures["clock_logic_latency_ps"] == pytest.approx(260, abs=0.5)


def test_rising_and_falling_edges_apart():
    result = clock.edges(TIME, phase(0, 60e-12, 85e-12), VDD, 12e-9, 24e-9)
    assert result[+1][1] == pytest.approx([60e-12] * 3, abs=0.5e-12)
    assert result[-1][1] == pytest.approx([85e-12] * 3, abs=0.5e-12)
    assert result[-1][0] - result[+1][0] == pytest.approx([PERIOD / 2] * 3, abs=0.5e-12)


@pytest.mark.parametrize("worst, other", [(("clk", 4), ("clkb", 11)), (("clkb", 11), ("clk", 4))])
def test_worst_edge_in_either_phase(worst, other):
    figures = measure(waves(edge={worst: (95e-12, 60e-12), other: (60e-12, 82e-12)}))
    assert figures["clock_edge_ps"] == pytest.approx(95, abs=0.5)


@pytest.mark.parametrize("early, late", [(1, 15), (15, 1)])
def test_slice_skew_in_both_orders(early, late):
    figures = measure(waves(slice_delay={early: -2e-12, late: 6e-12}))
    assert figures["clock_slice_skew_ps"] == pytest.approx(8, abs=0.2)


@pytest.mark.parametrize("skew", [12e-12, -12e-12])
def test_crossing_skew_of_either_sign(skew):
    figures = measure(waves(crossing={5: skew, 9: -7e-12}))
    assert figures["clock_crossing_skew_ps"] == pytest.approx(12, abs=0.2)


def test_power_doubles_with_current():
    assert measure(waves(current=-3e-3))["clock_power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_raw_file_round_trip(tmp_path, capsys):
    path = tmp_path / "clock_driver.raw"
    write_raw(path, waves())
    clock.main(["clock", str(path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["clock_edge_ps"]) == pytest.approx(70, abs=0.5)
    assert float(lines["clock_power_mw"]) == pytest.approx(1.8, rel=1e-3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_slice_fails():
    data = waves()
    del data["v(clkb7)"]
    with pytest.raises(ClockError, match="clkb7"):
        measure(data)


def test_missing_supply_current_fails():
    data = waves()
    del data["i(vclock)"]
    with pytest.raises(ClockError):
        measure(data)


def test_supply_sign_swapped_fails():
    with pytest.raises(ClockError, match="power"):
        measure(waves(current=1.5e-3))


def test_stopped_slice_clock_fails():
    data = waves()
    data["v(clk3)"] = np.where(TIME > 14e-9, 0.0, data["v(clk3)"])
    with pytest.raises(ClockError, match="edges in the window"):
        measure(data)


def test_garbled_vector_fails():
    data = waves()
    data["v(clk12)"] = data["v(clk12)"].copy()
    data["v(clk12)"][5000] = np.nan
    with pytest.raises(ClockError, match="garbled"):
        measure(data)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "clock_driver.raw"
    write_raw(path, waves())
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawError):
        read(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        clock.main(["clock", str(tmp_path / "none.raw")])
