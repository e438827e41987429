# ============================================================================
# test_yield_bench.py : known-answer tests of the yield and model commands
# ============================================================================

import numpy as np
import pytest

from lovaq import adc_ramp, codes, thresholds, yield_bench
from lovaq.adc_ramp import RampError
from lovaq.yield_bench import YieldError

MISMATCH = """* run at ss
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
"""
PLAIN = MISMATCH.replace("mos_ss_mismatch", "mos_ss").replace("res_wcs_mismatch", "res_wcs")


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_mismatch_header_is_accepted(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(MISMATCH)
    yield_bench.mismatch_models(header)
    assert adc_ramp.has_mismatch(header)


def test_header_without_mismatch_fails_the_yield(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(PLAIN)
    with pytest.raises(YieldError, match="not mismatch"):
        yield_bench.mismatch_models(header)
    assert not adc_ramp.has_mismatch(header)


def test_header_without_mos_models_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    with pytest.raises(YieldError):
        yield_bench.mismatch_models(header)
    with pytest.raises(RampError):
        adc_ramp.has_mismatch(header)


# ----------------------------------------------------------------------------
# Model parameters from the rows
# ----------------------------------------------------------------------------

def rows(levels, taps):
    levels = np.asarray(levels, dtype=float)
    return thresholds.Thresholds(levels=levels, taps=np.asarray(taps, dtype=float),
                                 decisions=np.zeros(levels.shape + (1,), dtype=int), delay=1e-9)


def test_parameters_from_two_rows():
    taps = np.tile(codes.THRESHOLDS + 1e-3, (2, 1))
    levels = np.vstack([codes.THRESHOLDS + 3e-3, codes.THRESHOLDS + 5e-3])
    found_taps, offsets, sigmas = yield_bench.model_parameters(rows(levels, taps))
    assert found_taps == pytest.approx(codes.THRESHOLDS + 1e-3)
    assert offsets == pytest.approx(np.full(15, 3e-3))
    # sample sigma of 3 and 5 mV
    assert sigmas == pytest.approx(np.full(15, np.sqrt(2) * 1e-3))


def test_rows_in_either_order_give_the_same_parameters():
    taps = np.tile(codes.THRESHOLDS, (3, 1))
    levels = np.vstack([codes.THRESHOLDS + d for d in (1e-3, -2e-3, 4e-3)])
    first = yield_bench.model_parameters(rows(levels, taps))
    second = yield_bench.model_parameters(rows(levels[::-1], taps))
    for left, right in zip(first, second):
        assert left == pytest.approx(right)


def test_a_threshold_without_spread_fails():
    taps = np.tile(codes.THRESHOLDS, (2, 1))
    levels = np.vstack([codes.THRESHOLDS, codes.THRESHOLDS + 1e-3])
    levels[:, 6] = codes.THRESHOLDS[6]
    with pytest.raises(YieldError, match="no spread"):
        yield_bench.model_parameters(rows(levels, taps))


def test_one_row_fails():
    with pytest.raises(YieldError, match="two rows"):
        yield_bench.model_parameters(rows([codes.THRESHOLDS], [codes.THRESHOLDS]))


@pytest.mark.parametrize("text", ["", "x", "1.5"])
def test_seed_must_be_an_integer(text):
    with pytest.raises(YieldError):
        yield_bench.sample_seed({"SIGNOFF_SEED": text})


def test_seed_is_read():
    assert yield_bench.sample_seed({"SIGNOFF_SEED": "7"}) == 7


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def test_level_error_is_the_largest_distance(capsys):
    transistor = list(codes.THRESHOLDS)
    modelled = list(codes.THRESHOLDS)
    modelled[3] += 0.15 * codes.LSB
    modelled[9] -= 0.25 * codes.LSB
    adc_ramp.compare_levels(transistor, modelled)
    printed = capsys.readouterr().out
    assert "level_error_lsb = 0.2500" in printed
    assert "level_error_transition = 10" in printed
    adc_ramp.compare_levels(modelled, transistor)
    assert "level_error_lsb = 0.2500" in capsys.readouterr().out


def test_an_unreached_transition_leaves_no_figure(capsys):
    transistor = list(codes.THRESHOLDS)
    modelled = list(codes.THRESHOLDS)
    modelled[14] = None
    with pytest.raises(RampError, match="transitions 15"):
        adc_ramp.compare_levels(transistor, modelled)
    assert "level_error_lsb" not in capsys.readouterr().out


def test_decks_draw_with_seeds_of_their_own():
    first = yield_bench.deck_seeds(1)
    second = yield_bench.deck_seeds(2)
    assert first[0] == 1 and second[0] == 2
    assert len(set(first + second)) == 2 * yield_bench.DECKS


def test_a_deck_seed_goes_ahead_of_the_header():
    plan = thresholds.Plan(vdd=1.08, fsample=250e6, vrefp=0.9, vrefn=0.3)
    text = thresholds.slice_deck("header.spice", "netlist.spice", "cells.spice", plan, 1,
                                 "x.raw", seed=100004)
    lines = text.splitlines()
    assert lines.index(".option seed=100004") < lines.index(".include header.spice")
