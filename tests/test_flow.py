# ----------------------------------------------------------------------------
# test_flow.py - report reading of the flow bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))

import flow  # noqa: E402

CASES = HERE / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- timing reports --------------------------------------------------------

def test_timing_known_answer():
    assert flow.parse_timing(case("flow_timing_slow.rpt"), "slow") == (8.765, 0.685)


def test_timing_violated_path_is_negative():
    assert flow.parse_timing(case("flow_timing_fast.rpt"), "fast") == (9.628, -0.031)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    by_corner = {corner: flow.parse_timing(case(f"flow_timing_{corner}.rpt"), corner)
                 for corner in order}
    assert flow.worst(by_corner) == (8.765, -0.031)


def test_timing_garbled_fails():
    with pytest.raises(flow.BenchError, match="unparsed slack line"):
        flow.parse_timing(case("flow_timing_garbled.rpt"), "slow")


def test_timing_of_another_corner_fails():
    with pytest.raises(flow.BenchError, match="start with its corner"):
        flow.parse_timing(case("flow_timing_slow.rpt"), "fast")


def test_timing_without_hold_fails():
    text = case("flow_timing_slow.rpt").split("==== hold")[0]
    with pytest.raises(flow.BenchError, match="no hold path"):
        flow.parse_timing(text, "slow")


def test_timing_empty_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_timing("", "slow")


def test_timing_missing_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="is missing"):
        flow.read(str(tmp_path / "6_timing_slow.rpt"))


# ---- route -----------------------------------------------------------------

def test_route_clean():
    assert flow.parse_route(case("flow_route.log"), "") == 0


def test_route_counts_last_iteration():
    assert flow.parse_route(case("flow_route_short.log"), case("flow_route_short_drc.rpt")) == 2


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(flow.BenchError, match="lists 0 violations"):
        flow.parse_route(case("flow_route_short.log"), "")


def test_route_missing_report_fails():
    with pytest.raises(flow.BenchError, match="report is missing"):
        flow.parse_route(case("flow_route.log"), None)


def test_route_unfinished_log_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.BenchError, match="finished route"):
        flow.parse_route(text, "")


# ---- flow metrics ----------------------------------------------------------

def test_metrics_agreeing():
    flow.check_metrics({"finish__timing__setup__ws": 8.76538,
                        "finish__timing__hold__ws": 0.202077}, 8.765, 0.202)


def test_metrics_disagreeing_fails():
    with pytest.raises(flow.BenchError, match="hold__ws"):
        flow.check_metrics({"finish__timing__setup__ws": 8.76538,
                            "finish__timing__hold__ws": 0.15}, 8.765, 0.202)


def test_metrics_missing_key_fails():
    with pytest.raises(flow.BenchError, match="setup__ws"):
        flow.check_metrics({"finish__timing__hold__ws": 0.202}, 8.765, 0.202)
