import math

import pytest

from bafra import model

NOMINAL = dict(icp=18.75e-6, gain=0.36 * 3.2e9, n=8)


def test_nominal_loop_crosses_near_ten_megahertz():
    unity, margin = model.crossover(loop_filter=model.Filter.nominal(), **NOMINAL)
    assert unity == pytest.approx(9.95e6, rel=0.01)
    assert margin == pytest.approx(63.0, abs=0.5)


def test_gain_at_crossover_is_one():
    loop_filter = model.Filter.nominal()
    unity, _ = model.crossover(loop_filter=loop_filter, **NOMINAL)
    assert abs(model.open_loop(unity, loop_filter=loop_filter, **NOMINAL)) == pytest.approx(1.0, rel=1e-6)


def test_doubled_pump_current_raises_bandwidth():
    loop_filter = model.Filter.nominal()
    single, _ = model.crossover(loop_filter=loop_filter, **NOMINAL)
    double, _ = model.crossover(loop_filter=loop_filter, **(NOMINAL | {"icp": 2 * NOMINAL["icp"]}))
    assert 1.4 < double / single < 2.2


def test_delay_costs_phase():
    loop_filter = model.Filter.nominal()
    _, with_delay = model.crossover(loop_filter=loop_filter, **NOMINAL)
    _, without = model.crossover(loop_filter=loop_filter, delay=-0.5 / model.FREF, **NOMINAL)
    unity, _ = model.crossover(loop_filter=loop_filter, **NOMINAL)
    lost = math.degrees(2 * math.pi * unity * (0.5 / model.FREF + model.CIRCUIT_DELAY))
    assert without - with_delay == pytest.approx(lost, abs=0.2)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        model.crossover(icp=1e-15, gain=1e3, n=8, loop_filter=model.Filter.nominal())
