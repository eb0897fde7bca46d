# ==============================================================================
# test_flow.py    known-answer tests of the flow's report parsing
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases", "flow")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_report(os.path.join(CASES, name))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_worst_slack_in_either_order():
    # setup lists its violation first, hold lists its violation last
    setup, hold = flow.parse_sta_report(case("sta_mixed.log"))
    assert setup == pytest.approx(-1.2345, abs=1e-6)
    assert hold == pytest.approx(-0.0210, abs=1e-6)


def test_synthesis_count_and_area():
    cells, area = flow.parse_synth_stat(case("synth_stat.txt"))
    assert cells == 1966
    assert area == pytest.approx(26059.5846, abs=1e-3)


def test_drc_markers():
    assert flow.parse_drc_report(case("drc_two.rpt")) == 2
    assert flow.parse_drc_report(case("drc_clean.rpt")) == 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_report():
    with pytest.raises(flow.FlowError, match="missing report"):
        case("6_final_drc.rpt")


@pytest.mark.parametrize("name, message", [
    ("sta_garbled.log", "slack line not understood"),
    ("sta_unconstrained.log", "timing check: Warning"),
    ("sta_unannotated.log", "12 driven nets"),
    ("sta_truncated.log", "no worst section"),
])
def test_timing_report_refused(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_sta_report(case(name))


def test_synthesis_report_refused():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_synth_stat(case("synth_stat_garbled.txt"))


def test_drc_report_refused():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_drc_report(case("drc_garbled.rpt"))
