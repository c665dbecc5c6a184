# ---------------------------------------------------------------------------
# test_flow.py  report parsing of the decoder flow script
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_report(CASES / name)


# ---------------------------------------------------------------------------
# Corner reports
# ---------------------------------------------------------------------------

def test_clean_corners():
    assert flow.corner_slacks(case("sta_slow.rpt")) == (2.7552, 0.1837)
    assert flow.corner_slacks(case("sta_fast.rpt")) == (3.4703, 0.1336)


def test_worst_over_corners_in_both_orders():
    slow, fast = case("sta_slow.rpt"), case("sta_fast.rpt")
    assert flow.worst_slacks([slow, fast]) == (2.7552, 0.1336)
    assert flow.worst_slacks([fast, slow]) == (2.7552, 0.1336)


def test_negative_slack_is_kept():
    assert flow.corner_slacks(case("sta_negative.rpt")) == (-0.3120, 0.0450)
    found = flow.worst_slacks([case("sta_slow.rpt"), case("sta_negative.rpt")])
    assert found == (-0.3120, 0.0450)


@pytest.mark.parametrize("name", ["sta_missing.rpt", "sta_garbled.rpt",
                                  "sta_unconstrained.rpt", "sta_no_paths.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks([])


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "sta_slow.rpt")


# ---------------------------------------------------------------------------
# Route checks
# ---------------------------------------------------------------------------

def test_clean_route():
    assert flow.route_violations(case("route_clean.log"), case("route_drc_clean.rpt")) == 0


def test_route_violations_add_up():
    text, drc = case("route_violations.log"), case("route_drc_violations.rpt")
    assert flow.route_violations(text, drc) == 5


def test_route_count_disagreeing_with_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_clean.log"), case("route_drc_violations.rpt"))


def test_garbled_route_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_garbled.log"), case("route_drc_violations.rpt"))
