# ============================================================================
# test_adc_ramp.py : known-answer tests of the ramp post-processing
# ============================================================================

import numpy as np
import pytest

from lovaq import adc_ramp, codes
from lovaq.adc_ramp import Plan, RampError

VDD    = 1.2
PERIOD = 4e-9
LAG    = 0.28e-9
RISE   = 50e-12
STEP   = 5e-12
PLAN   = Plan(vdd=VDD, fsample=1 / PERIOD, vrefp=0.9, vrefn=0.3)


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def clock_edges(count, lag=LAG):
    return PLAN.first_edge + lag + PERIOD * np.arange(count)


def clock(instants, starts):
    """Rising edges of RISE from each start, high for half a period."""
    level = np.zeros_like(instants)
    for start in starts:
        rising = np.clip((instants - start) / RISE, 0, 1)
        falling = np.clip((instants - start - PERIOD / 2) / RISE, 0, 1)
        level += VDD * (rising - falling)
    return level


def register_bits(instants, starts, decisions, delay=40e-12):
    """Register output: from edge m on, the decision made at edge m - 1."""
    code = np.zeros_like(instants, dtype=int)
    capture = int(np.searchsorted(starts, PLAN.release))
    for edge in range(capture, len(starts)):
        code[instants >= starts[edge] + delay] = decisions[edge - 1]
    return [VDD * ((code >> bit) & 1).astype(float) for bit in range(4)]


def timeline(samples, lag=LAG):
    count = samples + adc_ramp.RESET_EDGES + 1
    starts = clock_edges(count, lag) - RISE / 2
    instants = np.arange(0, starts[-1] + 0.5 * PERIOD, STEP)
    return instants, starts


# ----------------------------------------------------------------------------
# Crossings and edges
# ----------------------------------------------------------------------------

def test_rising_crossings_interpolate():
    instants = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.4, 1.0])
    crossings = adc_ramp.rising_crossings(instants, signal, 0.5, 0.1)
    assert crossings == pytest.approx([1.5, 5.0 + 1 / 6])


def test_rising_crossings_ignore_a_glitch_that_does_not_rearm():
    instants = np.arange(8.0)
    signal = np.array([0.0, 1.0, 0.4, 1.0, 0.0, 1.0, 1.0, 1.0])
    crossings = adc_ramp.rising_crossings(instants, signal, 0.5, 0.2)
    assert crossings == pytest.approx([0.5, 4.5])


def test_clock_edges_found_at_half_supply():
    instants, starts = timeline(6)
    middle, start = adc_ramp.clock_edges(instants, clock(instants, starts), VDD, PERIOD)
    assert middle == pytest.approx(starts + RISE / 2, abs=1e-13)
    assert start == pytest.approx(starts + 0.3 * RISE, abs=1e-13)


def test_missing_clock_edge_fails():
    instants, starts = timeline(6)
    with pytest.raises(RampError):
        adc_ramp.clock_edges(instants, clock(instants, np.delete(starts, 4)), VDD, PERIOD)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def test_codes_are_read_two_edges_after_their_sample():
    samples = 8
    instants, starts = timeline(samples)
    decisions = np.array([3, 9, 4, 15, 0, 7, 12, 1, 5, 10, 2, 6, 11, 8])
    source = 0.3 + 1e6 * instants * 0.01
    result = adc_ramp.conversions(instants, clock(instants, starts),
                                  register_bits(instants, starts, decisions), source, PLAN,
                                  samples=samples)
    first = adc_ramp.RESET_EDGES - 1
    assert result.codes.tolist() == decisions[first:first + samples].tolist()
    assert result.sample_edges == pytest.approx(starts[first:first + samples] + RISE / 2,
                                                abs=1e-13)
    assert result.inputs == pytest.approx(np.interp(result.sample_edges, instants, source))
    assert np.all(result.read_instants < starts[first + 2:first + samples + 2] + 0.3 * RISE)
    assert np.all(result.read_instants > starts[first + 1:first + samples + 1] + RISE)


def test_a_register_one_edge_late_is_seen():
    samples = 6
    instants, starts = timeline(samples)
    decisions = np.array([2, 5, 8, 11, 14, 1, 4, 7, 10, 13])
    late = np.concatenate(([0], decisions[:-1]))
    result = adc_ramp.conversions(instants, clock(instants, starts),
                                  register_bits(instants, starts, late), instants, PLAN,
                                  samples=samples)
    first = adc_ramp.RESET_EDGES - 1
    assert result.codes.tolist() == decisions[first - 1:first - 1 + samples].tolist()
    assert result.codes.tolist() != decisions[first:first + samples].tolist()


def test_unknown_code_level_fails():
    samples = 6
    instants, starts = timeline(samples)
    bits = register_bits(instants, starts, np.full(12, 5))
    bits[2] = np.full_like(instants, VDD / 2)
    with pytest.raises(codes.UnknownLevelError):
        adc_ramp.conversions(instants, clock(instants, starts), bits, instants, PLAN,
                             samples=samples)


def test_short_run_fails():
    samples = 6
    instants, starts = timeline(samples)
    bits = register_bits(instants, starts, np.full(12, 5))
    with pytest.raises(RampError):
        adc_ramp.conversions(instants, clock(instants, starts), bits, instants, PLAN,
                             samples=samples + 1)


def test_reset_release_at_a_clock_edge_fails():
    samples = 6
    instants, starts = timeline(samples, lag=0.5 * PERIOD - 20e-12)
    bits = register_bits(instants, starts, np.full(12, 5))
    with pytest.raises(RampError):
        adc_ramp.conversions(instants, clock(instants, starts), bits, instants, PLAN,
                             samples=samples)


# ----------------------------------------------------------------------------
# Ramp plan
# ----------------------------------------------------------------------------

def test_ramp_steps_a_tenth_of_an_lsb_a_sample_over_full_scale():
    edges = PLAN.first_edge + PERIOD * np.arange(adc_ramp.SAMPLES + adc_ramp.RESET_EDGES)
    values = PLAN.ramp(edges[adc_ramp.RESET_EDGES - 1:])
    assert np.diff(values) == pytest.approx(np.full(adc_ramp.SAMPLES, 0.1 * codes.LSB))
    assert values[0] < 0.3 < values[10]
    assert values[-12] < 0.9 < values[-1]
    assert values[-1] - 0.9 < codes.LSB
    assert codes.missing_codes(codes.ideal_code(values)) == []


def test_run_covers_every_read():
    last_read = PLAN.first_edge + PERIOD * (adc_ramp.SAMPLES + adc_ramp.RESET_EDGES)
    assert last_read + 0.5 * PERIOD < PLAN.stop < last_read + PERIOD


# ----------------------------------------------------------------------------
# v(vin) minus v(tapk)
# ----------------------------------------------------------------------------

def ideal_taps(instants):
    return [np.full_like(instants, threshold) for threshold in codes.THRESHOLDS]


def test_tap_table_values():
    instants = np.array([0.0, 1.0, 2.0])
    vin = np.array([0.30, 0.40, 0.50])
    table = adc_ramp.tap_error_table(np.array([0.5, 1.5]), instants, vin, ideal_taps(instants))
    assert table.shape == (2, 15)
    assert table[0, 0] == pytest.approx((0.35 - 0.3375) * 1e3)
    assert table[1, 14] == pytest.approx((0.45 - 0.8625) * 1e3)


@pytest.mark.parametrize("first, second", [(1, 15), (15, 1)])
def test_tap_error_summary_picks_the_larger_error_in_both_orders(first, second):
    inputs = 0.3 + codes.LSB * (0.05 + 0.1 * np.arange(165))
    table = (inputs[:, None] - codes.THRESHOLDS[None, :]) * 1e3
    table[:, first - 1] += 2.0
    table[:, second - 1] -= 5.0
    worst, tap = adc_ramp.tap_error_summary(table, inputs)
    assert worst == pytest.approx(-5.0)
    assert tap == second


def test_tap_error_summary_ignores_errors_far_from_the_threshold():
    inputs = 0.3 + codes.LSB * (0.05 + 0.1 * np.arange(165))
    table = (inputs[:, None] - codes.THRESHOLDS[None, :]) * 1e3
    far = np.abs(inputs - codes.THRESHOLDS[7]) > 0.5 * codes.LSB
    table[far, 7] += 40.0
    table[~far, 3] += 0.0
    table[np.abs(inputs - codes.THRESHOLDS[3]) <= 0.5 * codes.LSB, 3] += 1.5
    worst, tap = adc_ramp.tap_error_summary(table, inputs)
    assert (worst, tap) == (pytest.approx(1.5), 4)


def test_tap_error_summary_needs_samples_at_every_threshold():
    inputs = 0.3 + codes.LSB * (0.05 + 0.1 * np.arange(80))
    table = np.zeros((inputs.size, 15))
    with pytest.raises(RampError):
        adc_ramp.tap_error_summary(table, inputs)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_mean_power_of_a_pulsed_supply_current():
    instants = np.linspace(0, 8e-9, 8001)
    current = -1e-3 - 4e-3 * ((instants % 4e-9) < 1e-9)
    power = adc_ramp.mean_power(instants, np.full_like(instants, VDD), current, 0.0, 8e-9)
    assert power == pytest.approx(VDD * 2e-3, rel=1e-3)


def test_mean_power_between_instants_off_the_grid():
    instants = np.array([0.0, 1.0, 2.0, 3.0])
    current = -np.array([0.0, 1.0, 2.0, 3.0])
    power = adc_ramp.mean_power(instants, np.full(4, 2.0), current, 0.5, 2.5)
    assert power == pytest.approx(2.0 * 1.5)


def test_power_of_the_wrong_sign_fails():
    instants = np.linspace(0, 4e-9, 101)
    with pytest.raises(RampError):
        adc_ramp.mean_power(instants, np.full(101, VDD), np.full(101, 1e-3), 0.0, 4e-9)


def test_power_window_outside_the_run_fails():
    instants = np.linspace(0, 4e-9, 101)
    with pytest.raises(RampError):
        adc_ramp.mean_power(instants, np.full(101, VDD), np.full(101, -1e-3), 0.0, 5e-9)


# ----------------------------------------------------------------------------
# Raw input
# ----------------------------------------------------------------------------

def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f"{point}" if index == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def full_vectors(stop):
    instants = np.linspace(0, stop, 5)
    vectors = {"time": instants}
    for name in ["v(vramp)", "v(vin)", "v(vdd)", "i(vvdd)", "v(clk_logic)"]:
        vectors[name] = np.zeros(5)
    for bit in range(4):
        vectors[f"v(code{bit})"] = np.zeros(5)
    for k in range(1, 16):
        vectors[f"v({adc_ramp.TAP_NODE.format(k=k)})"] = np.zeros(5)
    return vectors


def test_complete_raw_loads(tmp_path):
    path = tmp_path / "ramp.raw"
    write_ascii_raw(path, full_vectors(PLAN.stop))
    assert "v(xadc.tap15)" in adc_ramp.load(path, PLAN)


def test_raw_without_a_tap_fails(tmp_path):
    vectors = full_vectors(PLAN.stop)
    del vectors["v(xadc.tap7)"]
    path = tmp_path / "ramp.raw"
    write_ascii_raw(path, vectors)
    with pytest.raises(RampError, match="tap7"):
        adc_ramp.load(path, PLAN)


def test_raw_that_stops_early_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_ascii_raw(path, full_vectors(0.9 * PLAN.stop))
    with pytest.raises(RampError):
        adc_ramp.load(path, PLAN)


def test_missing_environment_fails():
    with pytest.raises(RampError, match="SIGNOFF_HEADER"):
        adc_ramp.settings_from_environment({"SIGNOFF_DIR": "/tmp"})


def corner_environment(**changes):
    environment = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "header.spice",
                   "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.08",
                   "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VREFP": "0.9", "SIGNOFF_VREFN": "0.3",
                   "SIGNOFF_FSAMPLE": "250e6"}
    environment.update(changes)
    return environment


@pytest.mark.parametrize("name, value", [("SIGNOFF_VREFP", "0.8"), ("SIGNOFF_VREFN", "0.35")])
def test_references_off_full_scale_fail(name, value):
    with pytest.raises(RampError, match="full scale"):
        adc_ramp.settings_from_environment(corner_environment(**{name: value}))


def test_missing_header_fails(tmp_path):
    environment = corner_environment(SIGNOFF_HEADER=str(tmp_path / "absent.spice"))
    with pytest.raises(RampError, match="absent.spice"):
        adc_ramp.settings_from_environment(environment)
