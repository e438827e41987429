# ============================================================================
# test_flow.py : known-answer tests of the flow's report parsing
# ============================================================================

import pytest

from lovaq import flow
from lovaq.flow import FlowError

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (66.8200, 35.8450) - (67.1000, 35.9000) on Layer Metal2
violation type: Short
\tsrcs: net:_021_ net:net14
\tbbox = (51.2600, 40.2200) - (51.4600, 40.4200) on Layer Metal2
violation type: Short
\tsrcs: net:_021_ net:net14
\tbbox = (51.2550, 40.2200) - (51.4550, 40.4200) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

TIMING = """\
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
setup_slack_ns = 1.4147
hold_slack_ns = -0.0350
"""


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_each_violation_is_counted_once():
    assert flow.drc_violations(DRC_REPORT) == 3


def test_empty_report_has_no_violation():
    assert flow.drc_violations("") == 0


def test_detail_line_without_a_violation_fails():
    with pytest.raises(FlowError):
        flow.drc_violations(DRC_REPORT.split("violation type: Short")[0].split("\n", 1)[1])


def test_unknown_line_in_the_report_fails():
    with pytest.raises(FlowError):
        flow.drc_violations(DRC_REPORT + "Total violations: 3\n")


def test_last_antenna_check_counts():
    assert flow.antenna_violations(ROUTE_LOG) == 1


def test_log_without_antenna_check_fails():
    with pytest.raises(FlowError):
        flow.antenna_violations(ROUTE_LOG.replace("ANT-0002", "ANT-0000"))


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

def test_slacks_keep_their_names_and_signs():
    assert flow.parse_timing(TIMING, "slow") == {"setup_slack_ns": 1.4147,
                                                  "hold_slack_ns": -0.0350}


def test_swapped_slacks_stay_swapped():
    swapped = TIMING.replace("setup_slack_ns", "TEMP").replace("hold_slack_ns", "setup_slack_ns")
    swapped = swapped.replace("TEMP", "hold_slack_ns")
    assert flow.parse_timing(swapped, "fast") == {"setup_slack_ns": -0.0350,
                                                   "hold_slack_ns": 1.4147}


def test_missing_slack_fails():
    with pytest.raises(FlowError):
        flow.parse_timing(TIMING.replace("hold_slack_ns = -0.0350\n", ""), "slow")


def test_unparsed_line_fails():
    with pytest.raises(FlowError):
        flow.parse_timing(TIMING + "Warning: There are 4 unconstrained endpoints.\n", "slow")


def test_unannotated_driver_fails():
    with pytest.raises(FlowError):
        flow.parse_timing(TIMING.replace("Found 0 unannotated", "Found 2 unannotated"), "slow")


def test_slack_without_a_path_fails():
    with pytest.raises(FlowError):
        flow.parse_timing(TIMING.replace("1.4147", "100000000000000000000.0000"), "slow")


def test_repeated_slack_fails():
    with pytest.raises(FlowError):
        flow.parse_timing(TIMING + "hold_slack_ns = 0.2000\n", "slow")


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        flow.flow_home()
