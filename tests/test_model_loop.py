import math

import numpy as np
import pytest
from scipy.linalg import expm

from bafra import model

NOMINAL = dict(icp=18.75e-6, gain=0.36 * 3.2e9, n=8, delay=60e-12)


def nominal(**change):
    return model.Loop(loop_filter=model.Filter.nominal(), **(NOMINAL | change))


def harmonic_sum(loop, frequency, count=4000):
    """The sampled gain as the sum of the forward gain over the reference harmonics, by Poisson's formula."""
    total = 0.0
    for harmonic in range(-count, count + 1):
        image = frequency + harmonic * loop.fref
        gain = loop.continuous_gain(abs(image))
        total += gain if image > 0 else np.conj(gain)
    return total


def test_nominal_loop_crosses_near_ten_megahertz():
    unity, margin = model.crossover(loop_filter=model.Filter.nominal(), **NOMINAL)
    assert unity == pytest.approx(9.98e6, rel=0.01)
    assert margin == pytest.approx(67.1, abs=0.5)


def test_gain_at_crossover_is_one():
    loop_filter = model.Filter.nominal()
    unity, _ = model.crossover(loop_filter=loop_filter, **NOMINAL)
    assert abs(model.open_loop(unity, loop_filter=loop_filter, **NOMINAL)) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("frequency", [1e5, 1e7, 1.9e8])
def test_sampled_gain_is_the_forward_gain_summed_over_the_harmonics(frequency):
    loop = nominal()
    assert loop.open_loop(frequency) == pytest.approx(harmonic_sum(loop, frequency), rel=1e-6)


def test_sampling_costs_little_phase_far_below_the_reference():
    # With an impulse of charge at each edge there is no held error, so no half-period lag
    loop = nominal()
    unity, sampled = loop.crossover()
    _, continuous = model.continuous_crossover(loop_filter=model.Filter.nominal(), **NOMINAL)
    assert 0 < continuous - sampled < 1.0
    assert continuous - sampled < math.degrees(2 * math.pi * unity * 0.5 / model.FREF) / 4


def test_doubled_pump_current_raises_bandwidth():
    single, _ = nominal().crossover()
    double, _ = nominal(icp=2 * NOMINAL["icp"]).crossover()
    assert 1.4 < double / single < 2.2


def test_delay_costs_phase():
    unity, with_delay = nominal().crossover()
    _, without = nominal(delay=0.0).crossover()
    assert without - with_delay == pytest.approx(math.degrees(2 * math.pi * unity * NOMINAL["delay"]), abs=0.2)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        model.crossover(icp=1e-15, gain=1e3, n=8, loop_filter=model.Filter.nominal(), delay=0.0)


def test_names_import_from_the_package():
    assert model.FREF == 400e6
    corner = model.Filter.nominal(1.2, 0.8)
    assert (corner.r, corner.c, corner.c2) == pytest.approx((28.8e3, 2.6e-12, 0.104e-12), rel=1e-12)


def test_impedance_matches_its_factored_form():
    loop_filter = model.Filter(10e3, 100e-12, 10e-12)
    s = 2j * math.pi * np.array([1e4, 1e6, 1e8])
    pole = loop_filter.r * loop_filter.c * loop_filter.c2 / (loop_filter.c + loop_filter.c2)
    factored = (1 + s * loop_filter.r * loop_filter.c) / (s * (loop_filter.c + loop_filter.c2) * (1 + s * pole))
    np.testing.assert_allclose(loop_filter.impedance(s), factored, rtol=1e-12)


def test_continuous_margin_is_zero_lead_less_pole_lag_less_delay():
    loop_filter = model.Filter.nominal()
    unity, margin = model.continuous_crossover(loop_filter=loop_filter, **NOMINAL)
    omega = 2 * math.pi * unity
    pole = loop_filter.r * loop_filter.c * loop_filter.c2 / (loop_filter.c + loop_filter.c2)
    expected = math.degrees(math.atan(omega * loop_filter.r * loop_filter.c) - math.atan(omega * pole)
                            - omega * NOMINAL["delay"])
    assert margin == pytest.approx(expected, abs=1e-9)


def test_margin_does_not_wrap_below_zero():
    # C2 larger than C leaves almost no lead, and the delay then takes the margin below zero
    loop_filter = model.Filter(24e3, 0.13e-12, 3.25e-12)
    _, margin = model.crossover(icp=200e-6, gain=2e9, n=8, loop_filter=loop_filter, delay=1e-9)
    assert -90 < margin < 0


def test_closed_loop_at_crossover_follows_the_margin():
    loop = nominal()
    unity, margin = loop.crossover()
    expected = 1 / (2 * math.sin(math.radians(margin) / 2))
    assert abs(loop.closed_loop(unity)) == pytest.approx(expected, rel=1e-6)


def test_noise_transfers_inside_and_outside_the_loop():
    # The output between edges differs from its samples by the ripple of each cycle, about 1% here
    loop = nominal()
    inside, outside = 1e3, 200e6
    assert abs(loop.reference_transfer(inside)) == pytest.approx(8, rel=1e-3)
    pump = abs(loop.pump_path(inside) * (1 - loop.correction(inside)))
    assert pump == pytest.approx(2 * math.pi * 8 / NOMINAL["icp"], rel=0.02)
    assert abs(1 - loop.correction(inside)) < 1e-4
    assert abs(1 - loop.correction(outside)) == pytest.approx(1, abs=0.05)


def test_resistor_transfer_inside_the_loop():
    # Far inside the loop the output phase per volt is 2 pi N C s / Icp
    loop = nominal()
    s = 2j * math.pi * 1e3
    expected = 2 * math.pi * 8 * loop.loop_filter.c * s / NOMINAL["icp"]
    assert abs(loop.resistor_path(1e3) * (1 - loop.correction(1e3))) == pytest.approx(abs(expected), rel=0.02)


def test_resistor_transfer_peaks_near_the_crossover():
    loop = nominal()
    frequency = np.logspace(4, 8.3, 400)
    peak = frequency[np.argmax(np.abs(loop.resistor_path(frequency) * (1 - loop.correction(frequency))))]
    assert 3e6 < peak < 30e6


def output_tone(loop, tone, cycles=6000, points=16):
    """Amplitude at tone's image below half the reference rate of the output phase of the sampled loop
    when the oscillator's own phase (s of feedback lead) is sin(2 pi tone t), from a run of the state
    equations: each edge samples the total phase, the charge follows one delay later."""
    r, c, c2 = loop.loop_filter.r, loop.loop_filter.c, loop.loop_filter.c2
    system = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                       [1 / (r * c), -1 / (r * c), 0.0],
                       [loop.gain / (loop.n * loop.fref), 0.0, 0.0]])
    period = 1 / loop.fref
    steps = np.arange(points) * period / points
    to_charge, to_edge = loop.transitions()
    inside = [expm(system * step) for step in steps]
    state = np.zeros(3)
    times, phases = [], []
    for edge in range(cycles):
        start = edge * period
        error = -(state[2] + math.sin(2 * math.pi * tone * start))
        after = to_charge @ state
        after[0] += loop.icp * error / c2
        charged = np.linalg.solve(to_charge, after)
        if edge >= cycles // 2:
            for step, move in zip(steps, inside):
                moved = move @ (state if step < loop.delay else charged)
                times.append(start + step)
                phases.append(moved[2] + math.sin(2 * math.pi * tone * (start + step)))
        state = to_edge @ after
    image = abs(tone - round(tone / loop.fref) * loop.fref)
    times = np.array(times)
    basis = np.column_stack([np.sin(2 * math.pi * image * times), np.cos(2 * math.pi * image * times)])
    fit, *_ = np.linalg.lstsq(basis, np.array(phases) - np.mean(phases), rcond=None)
    return math.hypot(*fit), image


@pytest.mark.parametrize("tone, folded", [(3e6, False), (400e6 + 3e6, True), (2 * 400e6 - 5e6, True)])
def test_oscillator_tone_reaches_the_output_as_the_folded_transfer_says(tone, folded):
    # A tone at a reference harmonic's sideband is sampled onto its image, and the loop's correction carries it
    loop = nominal(delay=0.0)
    amplitude, image = output_tone(loop, tone)
    correction = loop.correction(image)
    expected = abs(correction) if folded else abs(1 - correction)
    assert amplitude == pytest.approx(expected, rel=0.02)


def test_folded_noise_of_a_white_source_adds_every_image():
    loop = nominal()
    offset = np.array([1e6, 50e6])
    folded = loop.folded(offset, loop.oscillator_path, lambda frequency: np.ones_like(frequency))
    correction = loop.correction(offset)
    expected = np.abs(1 - correction) ** 2 + 2 * model.loop.ALIASES * np.abs(correction) ** 2
    np.testing.assert_allclose(folded, expected, rtol=1e-12)


@pytest.mark.parametrize("values", [(-24e3, 3.25e-12, 0.13e-12), (24e3, math.nan, 0.13e-12), (24e3, 3.25e-12, 0.0)])
def test_garbled_filter_fails(values):
    with pytest.raises(ValueError):
        model.Filter(*values)


@pytest.mark.parametrize("change", [{"icp": 0.0}, {"gain": -1e9}, {"n": math.nan}, {"fref": 0.0},
                                    {"delay": -2e-9}, {"delay": math.inf}, {"delay": 3e-9}])
def test_garbled_loop_fails(change):
    with pytest.raises(ValueError):
        nominal(**change)


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan, 400e6])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        model.open_loop(frequency, loop_filter=model.Filter.nominal(), **NOMINAL)
