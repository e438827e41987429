# ============================================================================
# test_encoder_power.py : power report parsing and the routed run
# ============================================================================

import pytest

from lovaq import encoder_power
from lovaq.encoder_power import EncoderPowerError

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           7.396242e-05 0.000000e+00 2.119193e-09 7.396453e-05  51.2%
Combinational        3.781712e-05 3.267242e-05 6.083213e-09 7.049562e-05  48.8%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.117795e-04 3.267242e-05 8.202406e-09 1.444602e-04 100.0%
                            77.4%        22.6%         0.0%
"""


def test_total_is_read_from_the_total_row():
    assert encoder_power.total_power_w(REPORT) == pytest.approx(1.444602e-04)


def test_report_without_a_total_fails():
    garbled = REPORT.replace("Total                1.1", "Sum                  1.1")
    with pytest.raises(EncoderPowerError):
        encoder_power.total_power_w(garbled)


def test_total_that_does_not_add_up_fails():
    with pytest.raises(EncoderPowerError):
        encoder_power.total_power_w(REPORT.replace("1.444602e-04 100.0%", "2.889204e-04 100.0%"))


def test_zero_total_fails():
    zero = REPORT.replace("1.117795e-04 3.267242e-05 8.202406e-09 1.444602e-04",
                          "0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00")
    with pytest.raises(EncoderPowerError):
        encoder_power.total_power_w(zero)


def test_routed_encoder_power(tmp_path):
    power = encoder_power.encoder_power_mw(tmp_path)
    assert 0.18 < power < 0.35
    assert list((tmp_path / "flow").glob("results/*/lovaq_encoder/*/6_final.spef"))


def test_power_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(EncoderPowerError):
        encoder_power.encoder_power_mw(tmp_path)
