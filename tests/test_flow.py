import json

import pytest

from bafra import flow

TIMING_LOG = """\
[WARNING STA-1111] cell asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407/XOR2xp5_ASAP7_75t_R A -> Y timing group not found.
worst slack max 63.563
Warning: There is 1 input port missing set_input_delay.
bafra_timing slow setup 6.356251636141508e-11 hold 7.33000604657974e-11
"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 812,
    "detailedroute__route__drc_errors__iter:4": 0,
    "detailedroute__route__drc_errors": 0,
}

FINISH_METRICS = {
    "finish__design__instance__count__stdcell": 4725,
    "finish__design__instance__utilization": 0.555386,
}


def corner_slacks(slow, fast):
    return {"slow": {"setup": slow[0], "hold": slow[1]}, "fast": {"setup": fast[0], "hold": fast[1]}}


# TIMING LINES

def test_timing_line_gives_slacks_in_ns():
    slacks = flow.timing_slacks(TIMING_LOG, "slow")
    assert slacks["setup"] == pytest.approx(0.0635625)
    assert slacks["hold"] == pytest.approx(0.0733001)


def test_timing_line_of_another_corner_is_not_taken():
    with pytest.raises(flow.FlowError, match="found 0"):
        flow.timing_slacks(TIMING_LOG, "fast")


@pytest.mark.parametrize("text", [
    "",
    "bafra_timing slow setup 6.3e-11\n",
    "bafra_timing slow setup six hold 7.3e-11\n",
    "bafra_timing slow setup nan hold 7.3e-11\n",
    "bafra_timing slow setup 1e+30 hold 7.3e-11\n",
    TIMING_LOG + TIMING_LOG,
])
def test_missing_or_garbled_timing_raises(text):
    with pytest.raises(flow.FlowError):
        flow.timing_slacks(text, "slow")


# WORST OVER CORNERS

@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.030, 0.070), (0.250, 0.012), 0.030, 0.012),
    ((0.250, 0.012), (0.030, 0.070), 0.030, 0.012),
    ((-0.040, 0.020), (0.100, -0.005), -0.040, -0.005),
])
def test_worst_slack_is_the_least_of_either_corner(slow, fast, setup, hold):
    slacks = corner_slacks(slow, fast)
    assert flow.worst(slacks, "setup") == setup
    assert flow.worst(slacks, "hold") == hold


def test_missing_corner_raises():
    slacks = corner_slacks((0.03, 0.07), (0.25, 0.01))
    del slacks["fast"]
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst(slacks, "setup")


def test_figures_put_the_judged_ones_first():
    figures = flow.figures(corner_slacks((0.03, 0.07), (0.25, 0.01)), 0, 4725, 55.5)
    assert list(figures)[:3] == ["route_violations", "setup_slack_ns", "hold_slack_ns"]
    assert figures["hold_slack_ns"] == 0.01
    assert figures["setup_slack_fast_ns"] == 0.25


# METRICS

def test_route_violations_and_size_from_metrics(tmp_path):
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps(ROUTE_METRICS | {"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(flow.read_metrics(route)) == 3
    cells, utilisation = flow.design_size(FINISH_METRICS)
    assert cells == 4725
    assert utilisation == pytest.approx(55.5386)


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors__iter:4": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": None},
])
def test_missing_or_garbled_violation_count_raises(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_missing_or_garbled_metrics_file_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="no metrics"):
        flow.read_metrics(tmp_path / "6_report.json")
    garbled = tmp_path / "6_report.json"
    garbled.write_text('{"finish__design__instance__count__stdcell": 47')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(garbled)
    with pytest.raises(flow.FlowError):
        flow.design_size(FINISH_METRICS | {"finish__design__instance__utilization": 0})
