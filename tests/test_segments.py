# ============================================================================
# test_segments.py : stitching of the ramp's overlapping segments
# ============================================================================

import numpy as np
import pytest

from lovaq import adc_ramp, codes, segments
from lovaq.segments import Part, Segment, SegmentError

PERIOD  = 4e-9
SAMPLES = 163
PLAN    = segments.plan(SAMPLES, 4, 3)
INPUTS  = adc_ramp.RAMP_START + adc_ramp.RAMP_STEP * np.arange(SAMPLES)
EDGES   = 6e-9 + PERIOD * np.arange(SAMPLES)


def part(segment, values=None, power=1e-3, inputs=INPUTS):
    """A segment's run on the whole ramp's codes, the ideal ones unless given."""
    values = codes.ideal_code(inputs) if values is None else np.asarray(values)
    window = slice(segment.start, segment.stop)
    taps = np.tile(np.arange(15.0), (segment.samples, 1)) + segment.index
    duration = PERIOD * (segment.stop - segment.keep)
    return Part(segment=segment, codes=values[window].copy(), inputs=inputs[window].copy(),
                edges=EDGES[window].copy(), at_edge=taps, settled=-taps,
                energy=power * duration, duration=duration)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_tiles_the_ramp_with_overlaps():
    assert [(s.start, s.keep, s.stop) for s in PLAN] == [
        (0, 0, 41), (38, 41, 82), (79, 82, 122), (119, 122, 163)]
    assert [s.overlap for s in PLAN] == [0, 3, 3, 3]


def test_a_plan_too_fine_for_its_overlap_fails():
    with pytest.raises(SegmentError):
        segments.plan(10, 4, 3)


def test_segment_plans_sample_the_whole_ramp_at_the_same_inputs():
    whole = adc_ramp.Plan(vdd=1.2, fsample=1 / PERIOD, vrefp=0.9, vrefn=0.3)
    conversion = whole.first_edge + (adc_ramp.RESET_EDGES - 1) * PERIOD
    for segment in PLAN:
        run = whole.part(segment)
        assert run.samples == segment.samples
        local = conversion + PERIOD * np.arange(segment.samples)
        assert run.ramp(local) == pytest.approx(INPUTS[segment.start:segment.stop], abs=1e-12)
        assert local + run.shift == pytest.approx(conversion + PERIOD * np.arange(
            segment.start, segment.stop))
    assert whole.part(PLAN[1]).stop < 0.3 * whole.stop


# ----------------------------------------------------------------------------
# Stitching
# ----------------------------------------------------------------------------

def test_ideal_segments_give_the_ideal_ramp():
    ramp = segments.stitch([part(segment) for segment in PLAN], PLAN)
    assert ramp.codes.tolist() == codes.ideal_code(INPUTS).tolist()
    assert ramp.inputs == pytest.approx(INPUTS)
    assert ramp.edges == pytest.approx(EDGES)
    assert ramp.at_edge.shape == (SAMPLES, 15)
    assert ramp.at_edge[40, 0] == 0 and ramp.at_edge[41, 0] == 1 and ramp.at_edge[162, 0] == 3
    assert ramp.overlap_differences == 0
    assert codes.missing_codes(ramp.codes) == []


def test_segments_in_either_order_stitch_alike():
    forward = segments.stitch([part(segment) for segment in PLAN], PLAN)
    backward = segments.stitch([part(segment) for segment in reversed(PLAN)], PLAN)
    assert forward.codes.tolist() == backward.codes.tolist()
    assert forward.at_edge == pytest.approx(backward.at_edge)
    assert forward.power == pytest.approx(backward.power)


def test_a_missing_code_at_a_boundary_is_caught():
    # The code of the first conversion that segment 2 keeps appears only in
    # that segment's overlap, which is discarded. Segment 1 ends a code below
    # and segment 2 goes on a code above.
    ideal = codes.ideal_code(INPUTS)
    boundary = PLAN[1].keep
    planted = ideal[boundary]
    earlier = np.where(ideal == planted, planted - 1, ideal)
    later = np.where(ideal == planted, planted + 1, ideal)
    later[PLAN[1].start:boundary] = planted
    parts = [part(PLAN[0], earlier), part(PLAN[1], later)] + \
        [part(segment) for segment in PLAN[2:]]
    ramp = segments.stitch(parts, PLAN)
    assert codes.missing_codes(ramp.codes) == [planted]
    assert ramp.overlap_differences == 3
    assert codes.nonmonotonic_steps(ramp.codes) == 0


def test_a_step_down_across_a_boundary_is_counted():
    ideal = codes.ideal_code(INPUTS)
    boundary = PLAN[2].keep
    earlier = ideal.copy()
    earlier[boundary - 1] = ideal[boundary] + 1
    parts = [part(PLAN[0]), part(PLAN[1], earlier)] + [part(segment) for segment in PLAN[2:]]
    ramp = segments.stitch(parts, PLAN)
    assert codes.nonmonotonic_steps(ramp.codes) == 1
    assert ramp.overlap_differences == 1


def test_power_is_the_mean_over_the_kept_conversions():
    powers = [1e-3, 3e-3, 3e-3, 1e-3]
    parts = [part(segment, power=power) for segment, power in zip(PLAN, powers)]
    ramp = segments.stitch(parts, PLAN)
    kept = np.array([segment.stop - segment.keep for segment in PLAN])
    assert ramp.power == pytest.approx(np.dot(kept, powers) / kept.sum())
    assert 1.9e-3 < ramp.power < 2.1e-3


def test_a_missing_segment_fails():
    with pytest.raises(SegmentError, match="segments 3"):
        segments.stitch([part(segment) for segment in PLAN if segment.index != 2], PLAN)


def test_a_truncated_segment_fails():
    parts = [part(segment) for segment in PLAN]
    short = parts[1]
    short.codes = short.codes[:-5]
    with pytest.raises(SegmentError, match="segment 2"):
        segments.stitch(parts, PLAN)


def test_a_segment_given_twice_fails():
    parts = [part(segment) for segment in PLAN] + [part(PLAN[0])]
    with pytest.raises(SegmentError, match="twice"):
        segments.stitch(parts, PLAN)


def test_a_segment_on_a_shifted_ramp_fails():
    shifted = INPUTS + adc_ramp.RAMP_STEP
    parts = [part(segment) for segment in PLAN[:3]] + [part(PLAN[3], inputs=shifted)]
    with pytest.raises(SegmentError, match="segment 4"):
        segments.stitch(parts, PLAN)


def test_a_segment_outside_the_plan_fails():
    stranger = Segment(index=1, start=37, keep=41, stop=82)
    parts = [part(PLAN[0]), part(stranger)] + [part(segment) for segment in PLAN[2:]]
    with pytest.raises(SegmentError, match="not in the plan"):
        segments.stitch(parts, PLAN)
