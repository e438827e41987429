# ============================================================================
# test_comparator.py : known-answer tests of the comparator measurements
# ============================================================================

import numpy as np
import pytest

from lovaq import decision, kickback, offset
from lovaq.comparator import (ComparatorError, crossings, decision_times, decisions, kickback_peak, main,
                              offset_from_bisection, settled_cycle, worst)

VDD = 1.2
PERIOD = 4e-9
EDGE = 50e-12
FIRST_EDGE = 1e-9
STEP = 1e-12


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def time_axis(cycles):
    return np.arange(0, FIRST_EDGE + cycles * PERIOD, STEP)


def clock(time, delay=0.0):
    """Square wave rising at FIRST_EDGE + delay + k PERIOD, with linear edges."""
    phase = np.mod(time - FIRST_EDGE - delay + EDGE / 2, PERIOD)
    wave = np.clip(phase / EDGE, 0, 1) * VDD
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1) * VDD
    wave = wave - falling
    wave[time < FIRST_EDGE + delay - EDGE / 2] = 0
    return wave


def steps(time, changes, start):
    """Logic level with linear edges centred on the listed (time, level) changes."""
    wave = np.full(time.shape, start * VDD)
    level = start
    for moment, new in changes:
        ramp = np.clip((time - moment + EDGE / 2) / EDGE, 0, 1)
        wave = wave + (new - level) * VDD * ramp
        level = new
    return wave


def alternating_input(time, first_sign=+1):
    """Differential of +-1 mV whose sign flips at the middle of every cycle."""
    cycle = np.floor((time - FIRST_EDGE + PERIOD / 2) / PERIOD)
    sign = np.where(np.mod(cycle, 2) == 0, first_sign, -first_sign)
    return 1e-3 * sign


def toggling_q(rise_delay, fall_delay, cycles=5):
    """q for an input that starts positive: it rises at odd decisions and falls at even ones."""
    changes = []
    for number in range(1, cycles + 1):
        edge = FIRST_EDGE + (number - 1) * PERIOD
        if number % 2:
            changes.append((edge + rise_delay, 1))
        else:
            changes.append((edge + fall_delay, 0))
    return changes


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.5, 0.0])
    times, directions = crossings(time, wave, 0.75)
    assert np.allclose(times, [0.75, 1.5])
    assert directions.tolist() == [1, -1]


def test_crossings_refuse_unequal_vectors():
    with pytest.raises(ComparatorError):
        crossings(np.arange(4.0), np.arange(3.0), 1.0)


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

def decision_case(rise_delay, fall_delay, cycles=5, first_sign=+1):
    time = time_axis(cycles)
    clk = clock(time)
    q = steps(time, toggling_q(rise_delay, fall_delay, cycles), start=0)
    return time, clk, q, alternating_input(time, first_sign)


def test_decision_times_known_answer():
    time, clk, q, differential = decision_case(0.45e-9, 0.62e-9)
    delays = decision_times(time, clk, q, differential, VDD)
    assert delays["rise"] == pytest.approx(0.45e-9, abs=2e-12)
    assert delays["fall"] == pytest.approx(0.62e-9, abs=2e-12)
    assert worst(delays.values()) == pytest.approx(0.62e-9, abs=2e-12)


def test_decision_worst_in_both_orders():
    time, clk, q, differential = decision_case(0.62e-9, 0.45e-9)
    delays = decision_times(time, clk, q, differential, VDD)
    assert delays["rise"] == pytest.approx(0.62e-9, abs=2e-12)
    assert worst(delays.values()) == pytest.approx(0.62e-9, abs=2e-12)


def test_decision_swapped_clock_and_output_fail():
    time, clk, q, differential = decision_case(0.45e-9, 0.62e-9)
    with pytest.raises(ComparatorError):
        decision_times(time, q, clk, differential, VDD)


def test_decision_against_the_input_fails():
    time, clk, q, differential = decision_case(0.45e-9, 0.62e-9)
    with pytest.raises(ComparatorError, match="against the input"):
        decision_times(time, clk, q, -differential, VDD)


def test_decision_edge_before_clock_is_not_a_short_delay():
    # Each decision lands 0.2 ns before the next CLK edge, so it must read as
    # 3.8 ns, never as 0.2 ns paired with the wrong edge.
    time = time_axis(5)
    clk = clock(time)
    changes = [(FIRST_EDGE + number * PERIOD - 0.2e-9, number % 2) for number in range(1, 5)]
    q = steps(time, changes, start=0)
    found = decisions(time, clk, q, alternating_input(time), VDD)
    assert found[2].delay == pytest.approx(PERIOD - 0.2e-9, abs=2e-12)
    assert found[3].delay == pytest.approx(PERIOD - 0.2e-9, abs=2e-12)


def test_decision_without_alternation_fails():
    time = time_axis(5)
    clk = clock(time)
    q = steps(time, [(FIRST_EDGE + 0.5e-9, 1)], start=0)
    with pytest.raises(ComparatorError, match="does not move"):
        decision_times(time, clk, q, np.full(time.shape, 1e-3), VDD)


def test_decision_short_run_fails():
    time, clk, q, differential = decision_case(0.45e-9, 0.62e-9, cycles=3)
    with pytest.raises(ComparatorError, match="missing"):
        decision_times(time, clk, q, differential, VDD)


def test_decision_double_edge_fails():
    time = time_axis(5)
    clk = clock(time)
    changes = toggling_q(0.45e-9, 0.62e-9)
    changes.insert(3, (FIRST_EDGE + 2 * PERIOD + 1.0e-9, 0))
    changes.insert(4, (FIRST_EDGE + 2 * PERIOD + 1.2e-9, 1))
    q = steps(time, changes, start=0)
    with pytest.raises(ComparatorError, match="more than once"):
        decision_times(time, clk, q, alternating_input(time), VDD)


# ----------------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------------

def kick_case(first, second):
    time = time_axis(4)
    clk = clock(time)
    source = np.full(time.shape, 0.6)
    gate = source.copy()
    start, _ = settled_cycle(time, clk, VDD)
    gate += first * np.exp(-((time - start - 1.2e-9) / 0.1e-9) ** 2)
    gate += second * np.exp(-((time - start - 3.2e-9) / 0.1e-9) ** 2)
    gate += 0.05 * np.exp(-((time - start + 0.5e-9) / 0.1e-9) ** 2)
    return time, clk, gate, source


def test_settled_cycle_is_last_whole_period():
    time = time_axis(4)
    start, stop = settled_cycle(time, clock(time), VDD)
    assert start == pytest.approx(FIRST_EDGE + 2 * PERIOD - PERIOD / 4, abs=2e-12)
    assert stop == pytest.approx(FIRST_EDGE + 3 * PERIOD - PERIOD / 4, abs=2e-12)


def test_kickback_peak_takes_magnitude_inside_window():
    time, clk, gate, source = kick_case(+0.012, -0.007)
    start, stop = settled_cycle(time, clk, VDD)
    assert kickback_peak(time, gate, source, start, stop) == pytest.approx(0.012, rel=1e-3)
    time, clk, gate, source = kick_case(+0.007, -0.012)
    assert kickback_peak(time, gate, source, start, stop) == pytest.approx(0.012, rel=1e-3)


def test_kickback_empty_window_fails():
    time, clk, gate, source = kick_case(0.01, 0.0)
    with pytest.raises(ComparatorError):
        kickback_peak(time, gate, source, 1.0, 2.0)


def test_settled_cycle_needs_three_edges():
    time = time_axis(1.5)
    with pytest.raises(ComparatorError):
        settled_cycle(time, clock(time), VDD)


# ----------------------------------------------------------------------------
# Offset bisection
# ----------------------------------------------------------------------------

def bisect(threshold, low=-25.6e-3, high=25.6e-3, halvings=9):
    """The deck's bisection on a comparator that goes high above threshold."""
    def q(value):
        return VDD if value > threshold else 0.0
    record = [(low, q(low)), (high, q(high))]
    for _ in range(halvings):
        middle = (low + high) / 2
        record.append((middle, q(middle)))
        if q(middle) > VDD / 2:
            high = middle
        else:
            low = middle
    vdiff, levels = (np.array(values) for values in zip(*record))
    return vdiff, levels, np.full(vdiff.shape, VDD)


@pytest.mark.parametrize("threshold", [3.27e-3, -3.27e-3, 0.0321e-3, -11.9e-3])
def test_offset_known_answer_both_signs(threshold):
    result = offset_from_bisection(*bisect(threshold))
    assert result == pytest.approx(threshold, abs=0.05e-3)


def test_offset_bracket_ends_swapped_fail():
    vdiff, levels, vdd = bisect(3.27e-3)
    vdiff[[0, 1]] = vdiff[[1, 0]]
    levels[[0, 1]] = levels[[1, 0]]
    with pytest.raises(ComparatorError, match="rising order"):
        offset_from_bisection(vdiff, levels, vdd)


@pytest.mark.parametrize("stuck", [0.0, VDD])
def test_offset_bisection_that_never_flips_fails(stuck):
    vdiff, levels, vdd = bisect(0.0)
    with pytest.raises(ComparatorError, match="oppositely"):
        offset_from_bisection(vdiff, np.full(levels.shape, stuck), vdd)


def test_offset_outside_bracket_fails():
    with pytest.raises(ComparatorError, match="oppositely"):
        offset_from_bisection(*bisect(30e-3))


def test_offset_within_one_step_of_bracket_end_fails():
    with pytest.raises(ComparatorError, match="within one step"):
        offset_from_bisection(*bisect(25.56e-3))


def test_offset_unresolved_step_fails():
    vdiff, levels, vdd = bisect(3.27e-3)
    levels[5] = VDD / 2 + 0.05
    with pytest.raises(ComparatorError, match="not resolved"):
        offset_from_bisection(vdiff, levels, vdd)


def test_offset_tampered_step_fails():
    vdiff, levels, vdd = bisect(3.27e-3)
    vdiff[6] += 0.8e-3
    with pytest.raises(ComparatorError, match="midpoint"):
        offset_from_bisection(vdiff, levels, vdd)


def test_offset_coarse_record_fails():
    with pytest.raises(ComparatorError, match="final bracket"):
        offset_from_bisection(*bisect(3.27e-3, halvings=6))


def test_offset_short_record_fails():
    vdiff, levels, vdd = bisect(3.27e-3)
    with pytest.raises(ComparatorError):
        offset_from_bisection(vdiff, levels[:-1], vdd)


# ----------------------------------------------------------------------------
# Post scripts on raw files
# ----------------------------------------------------------------------------

def write_raw(path, vectors, with_time=True):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    kinds = ["time" if name == "time" else "voltage" for name in names]
    lines = ["Title: * known answer", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(lines) + "\n").encode() + b"Binary:\n" + table.tobytes())


def decision_raw(path, rise_delay, fall_delay):
    time, clk, q, differential = decision_case(rise_delay, fall_delay)
    write_raw(path, {"time": time, "v(clk)": clk, "v(q)": q, "v(srcp)": 0.6 + differential / 2,
                     "v(srcn)": 0.6 - differential / 2, "v(vdd)": np.full(time.shape, VDD)})


def test_decision_post_known_answer(tmp_path):
    decision_raw(tmp_path / "decision.raw", 0.80e-9, 0.71e-9)
    decision_raw(tmp_path / "decision_fast.raw", 0.33e-9, 0.29e-9)
    figures = decision.measure(tmp_path)
    assert figures["t_decision_rise_ns"] == pytest.approx(0.80, abs=0.003)
    assert figures["t_decision_fall_ns"] == pytest.approx(0.71, abs=0.003)
    assert figures["t_decision_ns"] == pytest.approx(0.80, abs=0.003)
    assert figures["t_decision_min_ns"] == pytest.approx(0.29, abs=0.003)


def test_decision_post_missing_file_fails(tmp_path):
    decision_raw(tmp_path / "decision.raw", 0.80e-9, 0.71e-9)
    with pytest.raises(ComparatorError, match="no such raw file"):
        decision.measure(tmp_path)


def test_decision_post_truncated_file_fails(tmp_path):
    decision_raw(tmp_path / "decision.raw", 0.80e-9, 0.71e-9)
    decision_raw(tmp_path / "decision_fast.raw", 0.33e-9, 0.29e-9)
    whole = (tmp_path / "decision.raw").read_bytes()
    (tmp_path / "decision.raw").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(ComparatorError):
        decision.measure(tmp_path)


def test_kickback_post_worst_in_both_orders(tmp_path):
    time, clk, gate_large, source = kick_case(-0.014, +0.004)
    _, _, gate_small, _ = kick_case(+0.006, -0.003)
    common = {"time": time, "v(clk)": clk, "v(srcp)": source, "v(srcn)": source - 0.01,
              "v(vdd)": np.full(time.shape, VDD)}
    write_raw(tmp_path / "kickback.raw", {**common, "v(inp)": gate_large, "v(inn)": gate_small - 0.01})
    figures = kickback.measure(tmp_path)
    assert figures["kickback_inp_mv"] == pytest.approx(14.0, rel=1e-3)
    assert figures["kickback_inn_mv"] == pytest.approx(6.0, rel=1e-3)
    assert figures["kickback_mv"] == pytest.approx(14.0, rel=1e-3)
    write_raw(tmp_path / "kickback.raw", {**common, "v(inp)": gate_small, "v(inn)": gate_large - 0.01})
    assert kickback.measure(tmp_path)["kickback_mv"] == pytest.approx(14.0, rel=1e-3)


def test_kickback_post_differential_kick(tmp_path):
    time, clk, gate_common, source = kick_case(+0.020, -0.005)
    _, _, gate_less, _ = kick_case(+0.017, -0.005)
    common = {"time": time, "v(clk)": clk, "v(srcp)": source, "v(srcn)": source - 0.01,
              "v(vdd)": np.full(time.shape, VDD)}
    write_raw(tmp_path / "kickback.raw", {**common, "v(inp)": gate_common, "v(inn)": gate_less - 0.01})
    figures = kickback.measure(tmp_path)
    assert figures["kickback_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["kickback_diff_mv"] == pytest.approx(3.0, rel=1e-2)
    write_raw(tmp_path / "kickback.raw", {**common, "v(inp)": gate_less, "v(inn)": gate_common - 0.01})
    assert kickback.measure(tmp_path)["kickback_diff_mv"] == pytest.approx(3.0, rel=1e-2)


def test_kickback_post_missing_vector_fails(tmp_path):
    time, clk, gate, source = kick_case(0.01, 0.0)
    write_raw(tmp_path / "kickback.raw", {"time": time, "v(clk)": clk, "v(inp)": gate, "v(srcp)": source,
                                          "v(vdd)": np.full(time.shape, VDD)})
    with pytest.raises(ComparatorError, match="no vector"):
        kickback.measure(tmp_path)


def test_offset_post_known_answer(tmp_path):
    vdiff, levels, vdd = bisect(-2.43e-3)
    write_raw(tmp_path / "offset.raw", {"bisect_vdiff": vdiff, "bisect_q": levels, "bisect_vdd": vdd})
    assert offset.measure(tmp_path)["offset_mv"] == pytest.approx(-2.43, abs=0.05)


def test_offset_post_garbled_file_fails(tmp_path):
    (tmp_path / "offset.raw").write_bytes(b"Title: * nothing\nNo. Variables: two\n")
    with pytest.raises(ComparatorError):
        offset.measure(tmp_path)


def test_main_exits_non_zero_on_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main(offset.measure)
    assert stop.value.code == 1
    assert "offset_mv" not in capsys.readouterr().out
