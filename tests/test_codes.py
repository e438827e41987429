# ============================================================================
# test_codes.py : known-answer tests of the code measurements
# ============================================================================

import subprocess

import numpy as np
import pytest

from lovaq import codes
from lovaq.raw import RawError, read

LSB = 0.0375
VDD = 1.2


def ramp():
    """0.1 LSB a sample from 0.5 LSB below full scale to 0.5 LSB above it."""
    inputs = 0.3 - 0.5 * LSB + LSB * (0.05 + 0.1 * np.arange(170))
    return inputs, codes.ideal_code(inputs)


# ----------------------------------------------------------------------------
# Ideal code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k", range(1, 16))
def test_ideal_code_at_each_threshold(k):
    threshold = 0.3 + k * LSB
    assert codes.ideal_code([threshold - 1e-6])[0] == k - 1
    assert codes.ideal_code([threshold + 1e-6])[0] == k


def test_ideal_code_ends_and_thresholds():
    assert codes.ideal_code([0.0, 0.3, 0.3374, 0.3376, 0.8624, 0.8626, 1.2]).tolist() == \
        [0, 0, 0, 1, 14, 15, 15]
    assert codes.THRESHOLDS[0] == pytest.approx(0.3375)
    assert codes.THRESHOLDS[-1] == pytest.approx(0.8625)


def test_ideal_ramp_is_clean():
    inputs, ideal = ramp()
    assert codes.missing_codes(ideal) == []
    assert codes.nonmonotonic_steps(ideal) == 0
    assert codes.sparkles(ideal, inputs) == 0
    assert np.bincount(ideal).tolist() == [15] + [10] * 14 + [15]


# ----------------------------------------------------------------------------
# Planted errors
# ----------------------------------------------------------------------------

def test_planted_missing_code():
    inputs, ideal = ramp()
    output = np.where(ideal == 7, 8, ideal)
    assert codes.missing_codes(output) == [7]
    assert codes.nonmonotonic_steps(output) == 0
    assert codes.sparkles(output, inputs) == 0


def test_two_missing_codes_listed_in_order():
    _, ideal = ramp()
    output = np.where((ideal == 12) | (ideal == 2), ideal + 1, ideal)
    assert codes.missing_codes(output) == [2, 12]


def test_planted_nonmonotonic_step():
    inputs, ideal = ramp()
    output = ideal.copy()
    index = np.flatnonzero(ideal == 10)[4]
    output[index] = 9
    assert codes.nonmonotonic_steps(output) == 1
    assert codes.sparkles(output, inputs) == 0
    assert codes.missing_codes(output) == []


def test_planted_sparkle():
    inputs, ideal = ramp()
    output = ideal.copy()
    index = np.flatnonzero(ideal == 3)[5]
    output[index] = 15
    assert codes.sparkles(output, inputs) == 1
    assert codes.nonmonotonic_steps(output) == 1


def test_one_lsb_off_is_no_sparkle_and_two_is():
    inputs, ideal = ramp()
    index = np.flatnonzero(ideal == 6)[5]
    output = ideal.copy()
    output[index] = 7
    assert codes.sparkles(output, inputs) == 0
    output[index] = 4
    assert codes.sparkles(output, inputs) == 1


def test_sparkle_below_ideal():
    inputs, ideal = ramp()
    output = ideal.copy()
    output[np.flatnonzero(ideal == 14)[2]] = 0
    assert codes.sparkles(output, inputs) == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_codes_out_of_range_fail():
    with pytest.raises(codes.CodeError):
        codes.missing_codes([0, 16])
    with pytest.raises(codes.CodeError):
        codes.nonmonotonic_steps([-1, 3])


def test_empty_or_float_codes_fail():
    with pytest.raises(codes.CodeError):
        codes.missing_codes([])
    with pytest.raises(codes.CodeError):
        codes.nonmonotonic_steps(np.array([1.0, 2.0]))


def test_sparkles_length_mismatch_fails():
    inputs, ideal = ramp()
    with pytest.raises(codes.CodeError):
        codes.sparkles(ideal, inputs[:-1])


def test_nan_input_fails():
    with pytest.raises(codes.CodeError):
        codes.ideal_code([0.5, np.nan])


# ----------------------------------------------------------------------------
# Bridge logic levels
# ----------------------------------------------------------------------------

def test_logic_levels():
    assert codes.logic_level([0.0, 0.35, 0.85, 1.2], VDD).tolist() == [0, 0, 1, 1]


def test_logic_levels_follow_the_supply():
    assert codes.logic_level([0.38], 1.32).tolist() == [0]
    assert codes.logic_level([0.77], 1.08).tolist() == [1]
    with pytest.raises(codes.UnknownLevelError):
        codes.logic_level([0.38], 1.08)
    with pytest.raises(codes.UnknownLevelError):
        codes.logic_level([0.77], 1.32)


@pytest.mark.parametrize("voltage", [0.37, 0.6, 0.83])
def test_unknown_level_fails(voltage):
    with pytest.raises(codes.UnknownLevelError):
        codes.logic_level([0.0, voltage, 1.2], VDD)


def test_decode_code_weights():
    low, high = 0.0, VDD
    bits = [[high, low, high], [low, low, high], [high, low, high], [low, high, high]]
    assert codes.decode_code(bits, VDD).tolist() == [5, 8, 15]


def test_decode_code_with_an_unknown_bit_fails():
    bits = [[0.0], [VDD / 2], [0.0], [0.0]]
    with pytest.raises(codes.UnknownLevelError):
        codes.decode_code(bits, VDD)


def test_decode_code_needs_four_bits():
    with pytest.raises(codes.CodeError):
        codes.decode_code([[0.0], [0.0], [0.0]], VDD)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

BRIDGE_DECK = """code bits for the raw reader
vb0 code0 0 pwl(0 0 1n 0 1.01n 1.2 2n 1.2 2.01n 0)
vb1 code1 0 pwl(0 0 2n 0 2.01n 1.2)
vb2 code2 0 pwl(0 1.2 3n 1.2 3.01n 0)
vb3 code3 0 pwl(0 0 3n 0 3.01n 1.2)
.control
tran 10p 4n
write bits.raw v(code0) v(code1) v(code2) v(code3)
.endc
.end
"""


@pytest.fixture(scope="module")
def bits_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "bits.cir").write_text(BRIDGE_DECK)
    subprocess.run(["ngspice", "-b", "bits.cir"], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder / "bits.raw"


def decode_at(data, instants):
    bits = [np.interp(instants, data["time"], data[f"v(code{bit})"]) for bit in range(4)]
    return codes.decode_code(bits, VDD)


def test_codes_from_a_raw_file(bits_raw):
    data = read(bits_raw)
    assert decode_at(data, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9]).tolist() == [4, 5, 6, 10]


def test_truncated_raw_file_fails(bits_raw, tmp_path):
    whole = bits_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) * 2 // 3])
    with pytest.raises(RawError):
        read(cut)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Transition levels
# ----------------------------------------------------------------------------

def test_transition_levels_of_ideal_ramp():
    inputs, ideal = ramp()
    levels = codes.transition_levels(ideal, inputs)
    assert len(levels) == 15
    for k, level in enumerate(levels, start=1):
        assert level == pytest.approx(0.3 + k * LSB, abs=0.051 * LSB)


def test_transition_levels_late_code_and_missing_code():
    inputs, ideal = ramp()
    shifted = ideal.copy()
    late = np.flatnonzero(ideal == 7)[:3]
    shifted[late] = 6
    shifted[shifted == 12] = 11
    levels = codes.transition_levels(shifted, inputs)
    assert levels[6] == pytest.approx(0.3 + 7 * LSB + 0.3 * LSB, abs=0.051 * LSB)
    assert levels[11] == pytest.approx(0.3 + 13 * LSB, abs=0.051 * LSB)
    assert levels[12] == pytest.approx(0.3 + 13 * LSB, abs=0.051 * LSB)
    missing = ideal.copy()
    missing[missing >= 14] = 13
    assert codes.transition_levels(missing, inputs)[13:] == [None, None]


def test_transition_levels_falling_inputs_fail():
    inputs, ideal = ramp()
    with pytest.raises(codes.CodeError):
        codes.transition_levels(ideal, inputs[::-1])
