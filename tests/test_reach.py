import math

import numpy as np
import pytest

from bafra import reach

RTL = {"RESERVE_UP": 15, "RESERVE_DOWN": 15}


def s_curve(centre=0.15, width=0.12):
    """A tuning flat at the bottom and steepest near +0.15 V, as the ring's, with its exact slope."""
    def frequency(dv):
        return 3e9 + 0.5e9 * (1 + math.tanh((dv - centre) / width))

    def slope(dv):
        return 0.5e9 / width / math.cosh((dv - centre) / width) ** 2

    return frequency, slope


def test_limits_leave_out_the_lowest_sixteenth_and_both_reserves():
    low, high = reach.limits(3.0e9, 3.8e9, RTL)
    assert low == pytest.approx(3.05e9 * (1 + 15 / 1024))
    assert high == pytest.approx(3.8e9 * (1 - 15 / 1024))


def test_limits_read_the_sequencer_by_default():
    assert reach.limits(3.0e9, 3.8e9) == pytest.approx(reach.limits(3.0e9, 3.8e9, RTL))


def test_limits_refuse_a_falling_band():
    with pytest.raises(reach.ReachError):
        reach.limits(3.8e9, 3.0e9, RTL)


def test_straight_line_gives_its_own_slope_and_points():
    gain = 2e9
    curve = reach.Curve(reach.GRID, [3.4e9 + gain * dv for dv in reach.GRID])
    points = reach.points(curve, 3.4e9, RTL)
    low, high = reach.limits(3.0e9, 3.8e9, RTL)
    assert points["lock"] == pytest.approx(0.0, abs=1e-6)
    assert points["low"] == pytest.approx((low - 3.4e9) / gain, abs=1e-6)
    assert points["high"] == pytest.approx((high - 3.4e9) / gain, abs=1e-6)
    for dv in points.values():
        assert curve.slope(dv) == pytest.approx(gain, rel=1e-6)


def test_local_slope_of_an_s_curve():
    frequency, slope = s_curve()
    calls = []

    def measure(voltages):
        calls.append(list(voltages))
        return [frequency(dv) for dv in voltages]

    low, high = reach.limits(frequency(-0.2), frequency(0.2), RTL)
    curve, points = reach.survey(measure, (low + high) / 2, RTL)
    assert calls[0] == list(reach.GRID)
    assert len(calls) == 2 and len(calls[1]) == 3
    for dv in points.values():
        assert curve.slope(dv) == pytest.approx(slope(dv), rel=0.03)

    # The ends differ from the forced average by more than two to one, which a straight line would miss
    average = (frequency(0.2) - frequency(-0.2)) / 0.4
    assert curve.slope(points["low"]) < 0.9 * average
    assert curve.slope(points["high"]) > 2 * average


def test_points_land_on_the_admitted_frequencies():
    frequency, _ = s_curve()
    curve, points = reach.survey(lambda voltages: [frequency(dv) for dv in voltages], 3.3e9, RTL)
    low, high = reach.limits(frequency(-0.2), frequency(0.2), RTL)
    assert frequency(points["low"]) == pytest.approx(low, rel=1e-4)
    assert frequency(points["lock"]) == pytest.approx(3.3e9, rel=1e-4)
    assert frequency(points["high"]) == pytest.approx(high, rel=1e-4)


def test_a_target_outside_the_reach_fails():
    frequency, _ = s_curve()
    curve = reach.Curve(reach.GRID, [frequency(dv) for dv in reach.GRID])
    with pytest.raises(reach.ReachError):
        reach.points(curve, frequency(-0.2), RTL)


@pytest.mark.parametrize("voltages, frequencies", [
    ((-0.2, 0.0, 0.2), (3.0e9, 3.2e9, 3.8e9)),
    ((-0.2, -0.1, 0.0, 0.1, 0.2), (3.0e9, 3.1e9, 3.05e9, 3.5e9, 3.8e9)),
    ((-0.2, -0.1, -0.1, 0.2), (3.0e9, 3.1e9, 3.2e9, 3.8e9)),
    ((-0.2, -0.1, 0.0, 0.2), (3.0e9, 3.1e9, float("nan"), 3.8e9)),
])
def test_a_garbled_curve_fails(voltages, frequencies):
    with pytest.raises(reach.ReachError):
        reach.Curve(voltages, frequencies)


def test_no_slope_outside_the_measured_span():
    curve = reach.Curve(reach.GRID, [3.4e9 + 2e9 * dv for dv in reach.GRID])
    with pytest.raises(reach.ReachError):
        curve.slope(0.25)
    with pytest.raises(reach.ReachError):
        curve.voltage(5e9)


def test_order_of_points_does_not_matter():
    frequency, _ = s_curve()
    voltages = list(reversed(reach.GRID))
    curve = reach.Curve(voltages, [frequency(dv) for dv in voltages])
    assert curve.frequency(0.05) == pytest.approx(reach.Curve(reach.GRID, [frequency(dv) for dv in reach.GRID])
                                                  .frequency(0.05))
    assert np.all(np.diff(curve.voltages) > 0)


def test_refine_only_the_ends():
    frequency, slope = s_curve()
    calls = []

    def measure(voltages):
        calls.append(list(voltages))
        return [frequency(dv) for dv in voltages]

    curve, points = reach.survey(measure, 3.3e9, RTL, refine=("low", "high"))
    assert len(calls) == 2 and len(calls[1]) == 2
    for name in ("low", "high"):
        assert curve.slope(points[name]) == pytest.approx(slope(points[name]), rel=0.03)


def test_no_refine_measures_the_grid_alone():
    frequency, _ = s_curve()
    calls = []
    reach.survey(lambda voltages: calls.append(list(voltages)) or [frequency(dv) for dv in voltages], 3.3e9, RTL,
                 refine=())
    assert calls == [list(reach.GRID)]
