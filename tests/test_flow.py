# Tests of the controller flow figures
import pytest

from measure import flow
from measure.figures import MeasureError

# Two violations as the detailed router writes them
DRC_TWO = """violation type: Short
\tsrcs: net:_0033_ net:clknet_4_10_0_clk
\tbbox = (32.3600, 107.5400) - (32.5000, 107.6800) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_0201_ net:discharge_clocks\\[14\\]
\tbbox = (31.4400, 105.1600) - (31.5800, 105.3000) on Layer met2
"""

CHECK_LOG = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
result setup_slow 19.3574
result hold_slow 0.5186
result setup_fast 19.8
result hold_fast 0.112
result unrouted_nets 1
[INFO ANT-0002] Found 3 net violations.
result antenna_nets 3
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# DRC report
def test_drc_counts_violations(tmp_path):
    assert flow.drc_violations(write(tmp_path, "drc.rpt", DRC_TWO)) == 2
    assert flow.drc_violations(write(tmp_path, "one.rpt", "\n".join(DRC_TWO.splitlines()[:3]))) == 1


def test_drc_empty_report_is_clean(tmp_path):
    assert flow.drc_violations(write(tmp_path, "drc.rpt", "")) == 0


def test_drc_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.drc_violations(tmp_path / "absent.rpt")


def test_drc_garbled_report_fails(tmp_path):
    truncated = "\n".join(DRC_TWO.splitlines()[:5])
    with pytest.raises(MeasureError):
        flow.drc_violations(write(tmp_path, "truncated.rpt", truncated))
    shuffled = "\n".join(DRC_TWO.splitlines()[1:] + DRC_TWO.splitlines()[:1])
    with pytest.raises(MeasureError):
        flow.drc_violations(write(tmp_path, "shuffled.rpt", shuffled))
    with pytest.raises(MeasureError):
        flow.drc_violations(write(tmp_path, "text.rpt", "routing failed\nsee log\nnow\n"))


# Check log
def test_check_results_known_values(tmp_path):
    results = flow.check_results(write(tmp_path, "check.log", CHECK_LOG))
    assert results == {
        "setup_slow": 19.3574, "hold_slow": 0.5186, "setup_fast": 19.8, "hold_fast": 0.112,
        "unrouted_nets": 1, "antenna_nets": 3,
    }


def test_check_results_negative_slack_kept(tmp_path):
    text = CHECK_LOG.replace("hold_fast 0.112", "hold_fast -0.025")
    assert flow.check_results(write(tmp_path, "check.log", text))["hold_fast"] == -0.025


@pytest.mark.parametrize("change", [
    ("result hold_fast 0.112\n", ""),
    ("result antenna_nets 3\n", ""),
    ("hold_slow 0.5186", "hold_slow 1e+30"),
    ("setup_fast 19.8", "setup_fast -1e30"),
    ("setup_slow 19.3574", "setup_slow nan"),
    ("setup_slow 19.3574", "setup_slow INF"),
    ("hold_slow 0.5186", "hold_slow 0.51.86"),
    ("unrouted_nets 1", "unrouted_nets 1.5"),
    ("unrouted_nets 1", "unrouted_nets -1"),
    ("result antenna_nets 3\n", "result antenna_nets 3\nresult antenna_nets 0\n"),
    ("result antenna_nets 3\n", "result antenna_nets 3\nresult slack_typ 4\n"),
])
def test_check_results_garbled_fails(tmp_path, change):
    text = CHECK_LOG.replace(*change)
    assert text != CHECK_LOG
    with pytest.raises(MeasureError):
        flow.check_results(write(tmp_path, "check.log", text))


def test_check_results_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.check_results(tmp_path / "absent.log")
    with pytest.raises(MeasureError):
        flow.check_results(write(tmp_path, "empty.log", ""))


# Figures
def test_flow_figures_add_violations_and_name_slacks(tmp_path):
    figures = flow.flow_figures(write(tmp_path, "drc.rpt", DRC_TWO), write(tmp_path, "check.log", CHECK_LOG))
    assert figures["route_violations"] == 6
    assert (figures["drc_violations"], figures["unrouted_nets"], figures["antenna_nets"]) == (2, 1, 3)
    assert figures["setup_slack_slow_ns"] == 19.3574
    assert figures["hold_slack_slow_ns"] == 0.5186
    assert figures["setup_slack_fast_ns"] == 19.8
    assert figures["hold_slack_fast_ns"] == 0.112


def test_flow_figures_clean_route(tmp_path):
    clean = CHECK_LOG.replace("unrouted_nets 1", "unrouted_nets 0").replace("antenna_nets 3", "antenna_nets 0")
    figures = flow.flow_figures(write(tmp_path, "drc.rpt", ""), write(tmp_path, "check.log", clean))
    assert figures["route_violations"] == 0
