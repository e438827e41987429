# ============================================================================
# test_ladder.py : known-answer tests of the ladder measurements
# ============================================================================

import numpy as np
import pytest

from lovaq import ladder
from lovaq.codes import THRESHOLDS
from lovaq.ladder import LadderError, measure
from lovaq.raw import RawError, read

STEP = 2e-12
TIME = np.arange(0, 5e-9 + STEP / 2, STEP)
KICK = 1e-9
KICK_WIDTH = 40e-12


def tap_wave(rest, peak, tau):
    """Rest level, a linear kick to peak over 40 ps at 1 ns, then one exponential."""
    wave = np.full_like(TIME, rest)
    rising = (TIME > KICK) & (TIME <= KICK + KICK_WIDTH)
    wave[rising] += peak * (TIME[rising] - KICK) / KICK_WIDTH
    after = TIME > KICK + KICK_WIDTH
    wave[after] += peak * np.exp(-(TIME[after] - KICK - KICK_WIDTH) / tau)
    return wave


def taps(errors=None, peak=25e-3, tau=None):
    """Taps 1 and 15 3.2 mV inward, the middle tap slowest at 0.9 ns."""
    errors = {1: 3.2e-3, 15: -3.2e-3, **(errors or {})}
    tau = {8: 0.9e-9, **(tau or {})}
    data = {"time": TIME}
    for k in range(1, 16):
        data[f"v(tap{k})"] = tap_wave(THRESHOLDS[k - 1] + errors.get(k, 0.0), peak, tau.get(k, 0.5e-9))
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

def test_plain_ladder():
    figures = measure(taps())
    assert figures["ladder_tap_error_mv"] == pytest.approx(3.2, abs=1e-6)
    assert figures["ladder_tap1_error_mv"] == pytest.approx(3.2, abs=1e-6)
    assert figures["ladder_tap15_error_mv"] == pytest.approx(-3.2, abs=1e-6)
    assert figures["ladder_tau_ns"] == pytest.approx(0.9, rel=1e-3)
    assert figures["ladder_residue_pct"] == pytest.approx(100 * np.exp(-2 / 0.9), rel=1e-3)


@pytest.mark.parametrize("errors, worst", [({3: 4.5e-3, 12: -4.0e-3}, 4.5), ({3: 4.0e-3, 12: -4.5e-3}, 4.5)])
def test_worst_tap_error_of_either_sign(errors, worst):
    assert measure(taps(errors=errors))["ladder_tap_error_mv"] == pytest.approx(worst, abs=1e-6)


def test_end_taps_inward_in_their_own_direction():
    figures = measure(taps(errors={1: -3.2e-3, 15: 3.2e-3}))
    assert figures["ladder_tap1_error_mv"] == pytest.approx(-3.2, abs=1e-6)
    assert figures["ladder_tap15_error_mv"] == pytest.approx(3.2, abs=1e-6)


@pytest.mark.parametrize("slow", [3, 13])
def test_worst_residue_at_any_tap(slow):
    figures = measure(taps(tau={slow: 1.8e-9}))
    assert figures["ladder_residue_pct"] == pytest.approx(100 * np.exp(-2 / 1.8), rel=1e-3)
    assert figures["ladder_tau_ns"] == pytest.approx(0.9, rel=1e-3)


def test_slow_middle_tap_doubles_tau():
    assert measure(taps(tau={8: 1.8e-9}))["ladder_tau_ns"] == pytest.approx(1.8, rel=1e-3)


def test_negative_kick_gives_the_same_settling():
    figures = measure(taps(peak=-25e-3))
    assert figures["ladder_tau_ns"] == pytest.approx(0.9, rel=1e-3)
    assert figures["ladder_residue_pct"] == pytest.approx(100 * np.exp(-2 / 0.9), rel=1e-3)


def test_raw_file_round_trip(tmp_path, capsys):
    path = tmp_path / "ladder.raw"
    write_raw(path, taps())
    ladder.main(["ladder", str(path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ladder_tau_ns"]) == pytest.approx(0.9, rel=1e-3)
    assert float(lines["ladder_tap_error_mv"]) == pytest.approx(3.2, abs=1e-3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_tap_fails():
    data = taps()
    del data["v(tap9)"]
    with pytest.raises(LadderError, match="tap 9"):
        measure(data)


def test_no_kick_fails():
    data = {"time": TIME}
    for k in range(1, 16):
        data[f"v(tap{k})"] = np.full_like(TIME, THRESHOLDS[k - 1])
    with pytest.raises(LadderError):
        measure(data)


def test_unsettled_start_fails():
    data = taps()
    data["v(tap4)"] = data["v(tap4)"] + 5e-3 * (TIME < 0.3e-9)
    with pytest.raises(LadderError, match="rest"):
        measure(data)


def test_short_run_fails():
    data = {name: values[TIME <= 2.5e-9] for name, values in taps().items()}
    with pytest.raises(LadderError, match="run ends"):
        measure(data)


def test_garbled_tap_fails():
    data = taps()
    data["v(tap2)"] = data["v(tap2)"].copy()
    data["v(tap2)"][100] = np.inf
    with pytest.raises(LadderError, match="garbled"):
        measure(data)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "ladder.raw"
    write_raw(path, taps())
    path.write_bytes(path.read_bytes()[:-500])
    with pytest.raises(RawError):
        read(path)
