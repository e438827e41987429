# ============================================================================
# test_model.py : known-answer tests of the real-number model
# ============================================================================

import numpy as np
import pytest

from lovaq import codes, model

LSB   = 0.0375
CASES = model.ROOT / "tests" / "cases" / "model"
DELAY = 1.5


def ramp():
    """0.1 LSB a sample, placed off the ideal thresholds by 0.03 LSB."""
    return 0.3 - 0.5 * LSB + LSB * (0.03 + 0.1 * np.arange(170))


def params(folder, offsets=None, sigmas=None, taps=None):
    taps = codes.THRESHOLDS if taps is None else taps
    offsets = np.zeros(15) if offsets is None else offsets
    sigmas = np.zeros(15) if sigmas is None else sigmas
    return model.write_params(folder / "model.params", taps, offsets, sigmas, DELAY)


def levels_lsb(folder, path):
    inputs = ramp()
    found = codes.transition_levels(model.model_codes(folder / "ramp", path, inputs), inputs)
    assert None not in found
    return (np.array(found) - codes.THRESHOLDS) / LSB


# ----------------------------------------------------------------------------
# Ideal levels
# ----------------------------------------------------------------------------

def test_ideal_levels_and_codes(tmp_path):
    path = params(tmp_path)
    inputs = ramp()
    found = model.model_codes(tmp_path / "ramp", path, inputs)
    assert found.tolist() == codes.ideal_code(inputs).tolist()
    assert np.all(np.abs(levels_lsb(tmp_path, path)) <= 0.05)


def test_ideal_yield(tmp_path):
    result = model.model_yield(tmp_path / "yield", params(tmp_path), 20, 1)
    assert result["yield_pct"] == 100
    assert result["failing_instances"] == 0
    assert result["missing_instances"] == 0
    assert result["worst_dnl_lsb"] <= 0.011


# ----------------------------------------------------------------------------
# Planted level errors
# ----------------------------------------------------------------------------

def test_offset_moves_one_level_up(tmp_path):
    offsets = np.zeros(15)
    offsets[7] = 0.6 * LSB
    path = params(tmp_path, offsets=offsets)

    error = levels_lsb(tmp_path, path)
    assert error[7] == pytest.approx(0.6, abs=0.05)
    assert np.all(np.abs(np.delete(error, 7)) <= 0.05)

    result = model.model_yield(tmp_path / "yield", path, 10, 1)
    assert result["yield_pct"] == 0
    assert result["failing_instances"] == 10
    assert result["missing_instances"] == 0
    assert result["worst_dnl_lsb"] == pytest.approx(0.6, abs=0.011)


def test_swapped_levels_miss_codes(tmp_path):
    # Neighbouring levels swapped are absorbed by the bubble correction, so
    # levels 7 and 9 are swapped, which loses codes 7 and 8.
    taps = codes.THRESHOLDS.copy()
    taps[[6, 8]] = taps[[8, 6]]
    path = params(tmp_path, taps=taps)

    inputs = ramp()
    assert codes.missing_codes(model.model_codes(tmp_path / "ramp", path, inputs)) == [7, 8]

    result = model.model_yield(tmp_path / "yield", path, 10, 1)
    assert result["yield_pct"] == 0
    assert result["missing_instances"] == 10
    assert result["failing_instances"] == 10
    assert result["worst_dnl_lsb"] == pytest.approx(1.0, abs=0.011)


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------

def test_one_sigma_of_half_an_lsb(tmp_path):
    # An instance fails once |z| sigma at tap 8 passes 0.5 LSB, so the yield is
    # P(|z| <= 1) = 68.3 %, 2.7 % sigma over 300 instances. A sigma off by a
    # factor of 2 gives 38 or 95 %.
    sigmas = np.zeros(15)
    sigmas[7] = 0.5 * LSB
    result = model.model_yield(tmp_path / "yield", params(tmp_path, sigmas=sigmas), 300, 7)
    assert 60 <= result["yield_pct"] <= 77


def test_draws_are_fixed_by_the_seed(tmp_path):
    path = params(tmp_path, sigmas=np.full(15, 0.2 * LSB))
    first = model.model_yield(tmp_path / "first", path, 20, 11)["instance_dnl_lsb"]
    again = model.model_yield(tmp_path / "again", path, 20, 11)["instance_dnl_lsb"]
    other = model.model_yield(tmp_path / "other", path, 20, 12)["instance_dnl_lsb"]
    assert first == again
    assert first != other
    assert len(set(first)) > 10


def test_ramp_has_mismatch_off(tmp_path):
    path = params(tmp_path, sigmas=np.full(15, 0.5 * LSB))
    assert np.all(np.abs(levels_lsb(tmp_path, path)) <= 0.05)


# ----------------------------------------------------------------------------
# Faulty parameter files and runs
# ----------------------------------------------------------------------------

FAULTY = ["truncated", "missing_entries", "garbled_value", "garbled_index", "duplicated",
          "unknown_entry"]


@pytest.mark.parametrize("name", FAULTY)
def test_faulty_parameter_file_fails(tmp_path, name):
    path = CASES / f"{name}.params"
    with pytest.raises(model.ModelError):
        model.model_codes(tmp_path / "ramp", path, ramp())
    with pytest.raises(model.ModelError):
        model.model_yield(tmp_path / "yield", path, 2, 1)


def test_committed_ideal_file_runs(tmp_path):
    inputs = ramp()
    found = model.model_codes(tmp_path, CASES / "ideal.params", inputs)
    assert found.tolist() == codes.ideal_code(inputs).tolist()


def test_delay_of_a_whole_period_fails(tmp_path):
    path = model.write_params(tmp_path / "slow.params", codes.THRESHOLDS, np.zeros(15),
                              np.zeros(15), 4.0)
    with pytest.raises(model.ModelError, match="exited"):
        model.model_codes(tmp_path / "ramp", path, ramp())
    with pytest.raises(model.ModelError, match="exited"):
        model.model_yield(tmp_path / "yield", path, 2, 1)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.model_codes(tmp_path, tmp_path / "nothing.params", ramp())


def test_time_out_fails(tmp_path):
    with pytest.raises(model.ModelError, match="timed out"):
        model.model_yield(tmp_path, params(tmp_path), 1000, 1, timeout=0.5)


@pytest.mark.parametrize("field", ["taps", "offsets", "sigmas"])
def test_write_params_refuses_short_lists(tmp_path, field):
    values = {"taps": codes.THRESHOLDS, "offsets": np.zeros(15), "sigmas": np.zeros(15)}
    values[field] = np.zeros(14)
    with pytest.raises(model.ModelError, match=field):
        model.write_params(tmp_path / "model.params", values["taps"], values["offsets"],
                           values["sigmas"], DELAY)


def test_write_params_refuses_negative_sigma(tmp_path):
    sigmas = np.zeros(15)
    sigmas[3] = -1e-3
    with pytest.raises(model.ModelError, match="negative"):
        params(tmp_path, sigmas=sigmas)
