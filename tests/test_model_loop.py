import math

import numpy as np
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


def test_old_names_import_from_the_package():
    assert model.FREF == 400e6
    assert model.CIRCUIT_DELAY == pytest.approx(0.1e-9)
    corner = model.Filter.nominal(1.2, 0.8)
    assert (corner.r, corner.c, corner.c2) == pytest.approx((28.8e3, 2.6e-12, 0.104e-12), rel=1e-12)


def test_impedance_matches_its_factored_form():
    loop_filter = model.Filter(10e3, 100e-12, 10e-12)
    s = 2j * math.pi * np.array([1e4, 1e6, 1e8])
    pole = loop_filter.r * loop_filter.c * loop_filter.c2 / (loop_filter.c + loop_filter.c2)
    factored = (1 + s * loop_filter.r * loop_filter.c) / (s * (loop_filter.c + loop_filter.c2) * (1 + s * pole))
    np.testing.assert_allclose(loop_filter.impedance(s), factored, rtol=1e-12)


def test_margin_is_zero_lead_less_pole_lag_less_delay():
    loop_filter = model.Filter.nominal()
    unity, margin = model.crossover(loop_filter=loop_filter, **NOMINAL)
    omega = 2 * math.pi * unity
    pole = loop_filter.r * loop_filter.c * loop_filter.c2 / (loop_filter.c + loop_filter.c2)
    expected = math.degrees(math.atan(omega * loop_filter.r * loop_filter.c) - math.atan(omega * pole)
                            - omega * (0.5 / model.FREF + model.CIRCUIT_DELAY))
    assert margin == pytest.approx(expected, abs=1e-9)


def test_margin_does_not_wrap_below_zero():
    # C2 larger than C leaves almost no lead, and the delay then takes the margin below zero
    loop_filter = model.Filter(24e3, 0.13e-12, 3.25e-12)
    _, margin = model.crossover(icp=200e-6, gain=2e9, n=8, loop_filter=loop_filter, delay=1e-9)
    assert -90 < margin < 0


def test_sampling_term_costs_half_a_reference_period():
    loop_filter = model.Filter.nominal()
    unity, sampled = model.crossover(loop_filter=loop_filter, **NOMINAL)
    _, continuous = model.crossover(loop_filter=loop_filter, sampled=False, **NOMINAL)
    assert continuous - sampled == pytest.approx(math.degrees(2 * math.pi * unity * 0.5 / model.FREF), abs=1e-9)


def test_closed_loop_at_crossover_follows_the_margin():
    loop = model.Loop(loop_filter=model.Filter.nominal(), **NOMINAL)
    unity, margin = loop.crossover()
    expected = 1 / (2 * math.sin(math.radians(margin) / 2))
    assert abs(loop.closed_loop(unity)) == pytest.approx(expected, rel=1e-6)


def test_noise_transfers_inside_and_outside_the_loop():
    loop = model.Loop(loop_filter=model.Filter.nominal(), **NOMINAL)
    inside, outside = 1e3, 200e6
    assert abs(loop.reference_transfer(inside)) == pytest.approx(8, rel=1e-3)
    assert abs(loop.pump_transfer(inside)) == pytest.approx(2 * math.pi * 8 / NOMINAL["icp"], rel=1e-3)
    assert abs(loop.oscillator_transfer(inside)) < 1e-4
    assert abs(loop.oscillator_transfer(outside)) == pytest.approx(1, abs=0.02)
    assert loop.reference_transfer(outside) == pytest.approx(8 * loop.open_loop(outside), rel=0.02)


def test_resistor_transfer_inside_the_loop():
    # Far inside the loop the output phase per volt is 2 pi N C s / Icp
    loop = model.Loop(loop_filter=model.Filter.nominal(), **NOMINAL)
    s = 2j * math.pi * 1e3
    expected = 2 * math.pi * 8 * loop.loop_filter.c * s / NOMINAL["icp"]
    assert loop.resistor_transfer(1e3) == pytest.approx(expected, rel=1e-3)


def test_resistor_transfer_peaks_near_the_crossover():
    loop = model.Loop(loop_filter=model.Filter.nominal(), **NOMINAL)
    frequency = np.logspace(4, 8.3, 400)
    peak = frequency[np.argmax(np.abs(loop.resistor_transfer(frequency)))]
    assert 3e6 < peak < 30e6


@pytest.mark.parametrize("values", [(-24e3, 3.25e-12, 0.13e-12), (24e3, math.nan, 0.13e-12), (24e3, 3.25e-12, 0.0)])
def test_garbled_filter_fails(values):
    with pytest.raises(ValueError):
        model.Filter(*values)


@pytest.mark.parametrize("change", [{"icp": 0.0}, {"gain": -1e9}, {"n": math.nan}, {"fref": 0.0},
                                    {"delay": -2e-9}, {"delay": math.inf}])
def test_garbled_loop_fails(change):
    with pytest.raises(ValueError):
        model.Loop(loop_filter=model.Filter.nominal(), **(NOMINAL | change))


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        model.open_loop(frequency, loop_filter=model.Filter.nominal(), **NOMINAL)
