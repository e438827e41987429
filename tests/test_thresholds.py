# ============================================================================
# test_thresholds.py : known-answer tests of the threshold bisection
# ============================================================================

import numpy as np
import pytest

from lovaq import codes, thresholds
from lovaq.thresholds import DECISIONS, Plan, ThresholdError, step_size

VDD  = 1.2
PLAN = Plan(vdd=VDD, fsample=250e6, vrefp=0.9, vrefn=0.3)


# ----------------------------------------------------------------------------
# Ideal bisection
# ----------------------------------------------------------------------------

def bisect(flip):
    """Trial before and after each window for a slice that flips at flip volts above
    its threshold, with the comparator reading high when the trial lies above."""
    trial, before, after, signs = 0.0, [], [], []
    for decision in range(DECISIONS):
        before.append(trial)
        high = trial > flip
        trial += -step_size(decision) if high else step_size(decision)
        after.append(trial)
        signs.append(1 if high else -1)
    return np.array(before), np.array(after), np.array(signs)


@pytest.mark.parametrize("flip", [-31e-3, -4.2e-3, 0.07e-3, 9.9e-3, 40e-3])
def test_bisection_ends_within_its_last_step(flip):
    before, after, signs = bisect(flip)
    found = thresholds.decisions_from_trial(before, after)
    assert list(found) == list(signs)
    assert abs(after[-1] - flip) <= step_size(DECISIONS - 1)


def test_signs_follow_the_trial_in_both_orders():
    low = bisect(-10e-3)
    high = bisect(+10e-3)
    assert thresholds.decisions_from_trial(*low[:2])[0] == 1
    assert thresholds.decisions_from_trial(*high[:2])[0] == -1


def test_one_part_step_reads_as_unresolved():
    before, after, _ = bisect(5e-3)
    after, before = after.copy(), before.copy()
    shift = -0.5 * (after[2] - before[2])
    after[2:] += shift
    before[3:] += shift
    signs = thresholds.decisions_from_trial(before, after)
    assert signs[2] == 0 and np.count_nonzero(signs == 0) == 1


def test_two_part_steps_fail():
    before, after, _ = bisect(5e-3)
    after = after.copy()
    after[2] = before[2] + 0.5 * (after[2] - before[2])
    after[4] = before[4] + 0.3 * (after[4] - before[4])
    with pytest.raises(ThresholdError, match="unresolved in 2 windows"):
        thresholds.decisions_from_trial(before, after)


def test_a_move_beyond_the_step_fails():
    before, after, _ = bisect(5e-3)
    after = after.copy()
    after[3] = before[3] + 2 * (after[3] - before[3])
    with pytest.raises(ThresholdError, match="after decision 4, more than"):
        thresholds.decisions_from_trial(before, after)


def test_an_unresolved_window_counts_as_inside_the_reach():
    signs = np.array([1, 1, 0, 1, 1, 1, 1])
    thresholds.check_bracket(signs, codes.THRESHOLDS[0] - 30e-3, codes.THRESHOLDS[0], "unit 1 slice 1")


def test_a_flip_beyond_the_reach_fails():
    before, after, signs = bisect(60e-3)
    assert np.all(signs == -1)
    with pytest.raises(ThresholdError, match="every decision"):
        thresholds.check_bracket(signs, codes.THRESHOLDS[0] + after[-1], codes.THRESHOLDS[0], "unit 1 slice 1")


def test_a_flip_inside_the_reach_passes():
    before, after, signs = bisect(-12.3e-3)
    thresholds.check_bracket(signs, codes.THRESHOLDS[4] + after[-1], codes.THRESHOLDS[4], "unit 1 slice 5")


# ----------------------------------------------------------------------------
# Control waveforms
# ----------------------------------------------------------------------------

def test_each_window_moves_the_trial_by_its_step():
    instants = np.linspace(0, PLAN.stop, 400001)
    window = np.interp(instants, *zip(*thresholds.window_points(PLAN)))
    step = np.interp(instants, *zip(*thresholds.step_points(PLAN)))
    gain = 1.0 / PLAN.window_area
    moved = np.concatenate(([0.0], np.cumsum(0.5 * (window[1:] * step[1:] + window[:-1] * step[:-1])
                                             * np.diff(instants)))) * gain
    for decision in range(DECISIONS):
        start = PLAN.window_start(decision)
        end = start + 2 * thresholds.WINDOW_EDGE + thresholds.WINDOW_FLAT
        change = np.interp(end + 1e-12, instants, moved) - np.interp(start - 1e-12, instants, moved)
        assert change == pytest.approx(step_size(decision), rel=1e-3)


def test_windows_fall_in_the_reset_phase_before_the_next_edge():
    for decision in range(DECISIONS):
        start = PLAN.window_start(decision)
        edge = PLAN.edge(thresholds.WARM_UP_EDGES + decision)
        assert edge + 0.5 * PLAN.period < start
        assert start + 2 * thresholds.WINDOW_EDGE + thresholds.WINDOW_FLAT < edge + 0.8 * PLAN.period
        late = start - edge > 0.6 * PLAN.period
        assert late == (step_size(decision) < thresholds.EARLY_STEP)


# ----------------------------------------------------------------------------
# Clock to q
# ----------------------------------------------------------------------------

def edges(instants, starts, width, rise=50e-12):
    level = np.zeros_like(instants)
    for start in starts:
        level += VDD * (np.clip((instants - start) / rise, 0, 1)
                        - np.clip((instants - start - width) / rise, 0, 1))
    return level


def test_clock_to_q_takes_the_longest_delay():
    instants = np.arange(0, PLAN.stop, 2e-12)
    starts = PLAN.first_edge + 0.2e-9 + PLAN.period * np.arange(DECISIONS + 2)
    clock = edges(instants, starts, 0.5 * PLAN.period)
    # Both cross mid-rail 25 ps into their edges. q rises 0.9 ns after
    # clock edge 2 and falls 1.3 ns after edge 4.
    output = edges(instants, [starts[2] + 0.9e-9], starts[4] - starts[2] + 0.4e-9)
    delay = thresholds.clock_to_q(instants, clock, [output], VDD, PLAN)
    assert delay == pytest.approx(1.3e-9, abs=5e-12)


def test_clock_to_q_without_a_change_fails():
    instants = np.arange(0, PLAN.stop, 2e-12)
    starts = PLAN.first_edge + PLAN.period * np.arange(DECISIONS + 2)
    clock = edges(instants, starts, 0.5 * PLAN.period)
    with pytest.raises(ThresholdError, match="no output changed"):
        thresholds.clock_to_q(instants, clock, [np.zeros_like(instants)], VDD, PLAN)


def test_a_run_cut_short_fails(tmp_path):
    raw = tmp_path / "short.raw"
    raw.write_text("Title: x\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                   "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                   "\t1\tv(xu1.trial1)\tvoltage\nValues:\n0\t0\n\t0\n1\t1e-9\n\t0\n")
    with pytest.raises(ThresholdError, match="before"):
        thresholds.read_thresholds(raw, PLAN, 1, lambda row, k: f"xu{row}.trial{k}",
                                   lambda row, k: f"xu{row}.tap{k}", lambda k: f"xu1.qs{k}",
                                   "xu1.clk_s8")


def test_a_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(ThresholdError):
        thresholds.read_thresholds(raw, PLAN, 1, lambda row, k: "", lambda row, k: "",
                                   lambda k: "", "")


# ----------------------------------------------------------------------------
# One converter, thresholds in turn
# ----------------------------------------------------------------------------

SEQUENCE = thresholds.Sequence(PLAN)


def curve(points, instants):
    times, values = zip(*points)
    return np.interp(instants, times, values)


def test_sequence_windows_move_the_trial_by_each_step():
    base, step, window, reset, gates = thresholds.sequence_sources(SEQUENCE)
    instants = np.arange(0, SEQUENCE.stop, 1e-12)
    flow = curve(step, instants) * curve(window, instants) / PLAN.window_area
    moved = np.concatenate(([0.0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(instants))))
    for segment in (0, 7, 14):
        for decision in range(SEQUENCE.decisions):
            start = SEQUENCE.window_start(segment, decision)
            end = start + 2 * thresholds.WINDOW_EDGE + thresholds.WINDOW_FLAT
            change = np.interp(end + 1e-12, instants, moved) - np.interp(start - 1e-12, instants, moved)
            assert change == pytest.approx(SEQUENCE.step(decision), rel=2e-3)


def test_sequence_selects_one_slice_at_each_window():
    base, step, window, reset, gates = thresholds.sequence_sources(SEQUENCE)
    for segment in range(thresholds.SLICES):
        for decision in range(SEQUENCE.decisions):
            moment = SEQUENCE.window_start(segment, decision) + thresholds.WINDOW_EDGE
            on = [k for k in gates if curve(gates[k], np.array([moment]))[0] > 0.999]
            off = [k for k in gates if curve(gates[k], np.array([moment]))[0] < 0.001]
            assert on == [segment + 1] and len(off) == thresholds.SLICES - 1
            assert curve(base, np.array([moment]))[0] == pytest.approx(codes.THRESHOLDS[segment])
            assert curve(reset, np.array([moment]))[0] == 0


def test_sequence_resets_inside_the_settling_cycle():
    base, step, window, reset, gates = thresholds.sequence_sources(SEQUENCE)
    for segment in range(1, thresholds.SLICES):
        settle = PLAN.edge(SEQUENCE.settle_edge(segment))
        first = SEQUENCE.window_start(segment, 0)
        last = SEQUENCE.window_start(segment - 1, SEQUENCE.decisions - 1)
        moments = np.linspace(last, first, 2001)
        active = moments[curve(reset, moments) > 0]
        assert active.min() > last + 2 * thresholds.WINDOW_EDGE + thresholds.WINDOW_FLAT
        assert active.max() < settle + 0.5 * PLAN.period


def test_sequence_reach_covers_the_ends_of_the_ramp():
    assert SEQUENCE.reach() > 0.75 * codes.LSB


def test_tap_is_the_mean_of_the_last_period():
    instants = np.linspace(0, PLAN.stop, 20001)
    values = 0.45 + 0.02 * np.sin(2 * np.pi * instants / PLAN.period) - 0.3 * np.exp(-instants / 1e-9)
    assert thresholds.last_period_mean(instants, values, PLAN) == pytest.approx(0.45, abs=1e-5)


def test_the_slice_deck_starts_from_a_power_up():
    text = thresholds.slice_deck("h.spice", "n.spice", "c.spice", PLAN, 1, "x.raw")
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in text.splitlines())
    assert "Vvdd     vdd       0 pwl(0 0" in text


# ----------------------------------------------------------------------------
# Thresholds shared out over several decks
# ----------------------------------------------------------------------------

def test_groups_share_the_thresholds_out_in_order():
    assert thresholds.sequence_groups(3) == [(0, 5), (5, 5), (10, 5)]
    assert thresholds.sequence_groups(2) == [(0, 8), (8, 7)]
    with pytest.raises(ThresholdError):
        thresholds.sequence_groups(16)


def test_a_later_deck_bisects_its_own_thresholds():
    sequence = thresholds.Sequence(PLAN, first=5, count=5)
    base, step, window, reset, gates = thresholds.sequence_sources(sequence)
    for segment in range(sequence.count):
        moment = sequence.window_start(segment, 0) + thresholds.WINDOW_EDGE
        on = [k for k in gates if curve(gates[k], np.array([moment]))[0] > 0.999]
        assert on == [6 + segment]
        assert curve(base, np.array([moment]))[0] == pytest.approx(codes.THRESHOLDS[5 + segment])
    assert sequence.stop < 0.4 * SEQUENCE.stop


def found(first, count, delay):
    levels = codes.THRESHOLDS[first:first + count][None, :] + 1e-3 * (first + 1)
    return thresholds.Thresholds(levels=levels, taps=levels - 2e-3,
                                 decisions=np.ones((1, count, 5), dtype=int), delay=delay)


def test_decks_join_in_either_order():
    groups = thresholds.sequence_groups(3)
    parts = [(thresholds.Sequence(PLAN, first=first, count=count),
              found(first, count, 0.6e-9 + 0.1e-9 * first)) for first, count in groups]
    forward = thresholds.join_sequences(parts)
    backward = thresholds.join_sequences(parts[::-1])
    assert forward.levels.shape == (1, 15)
    assert forward.levels[0, 4] == pytest.approx(codes.THRESHOLDS[4] + 1e-3)
    assert forward.levels[0, 5] == pytest.approx(codes.THRESHOLDS[5] + 6e-3)
    assert forward.delay == pytest.approx(1.6e-9)
    assert backward.levels == pytest.approx(forward.levels)
    assert backward.delay == forward.delay


def test_a_missing_deck_fails_the_join():
    parts = [(thresholds.Sequence(PLAN, first=first, count=count), found(first, count, 1e-9))
             for first, count in thresholds.sequence_groups(3)]
    with pytest.raises(ThresholdError, match="not 1 to 15"):
        thresholds.join_sequences(parts[:1] + parts[2:])


def test_a_short_deck_result_fails_the_join():
    parts = [(thresholds.Sequence(PLAN, first=first, count=count), found(first, count, 1e-9))
             for first, count in thresholds.sequence_groups(3)]
    parts[1] = (parts[1][0], found(5, 4, 1e-9))
    with pytest.raises(ThresholdError, match="shape"):
        thresholds.join_sequences(parts)
