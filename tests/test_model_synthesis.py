import math

import pytest

from bafra.model import loop, synthesis

# Worked example of "Design of Frequency Synthesizer for GPS Applications", section 3.7
EXAMPLE = dict(icp=45e-6, gain=400e6, n=64, fref=25e6)
CONTINUOUS = dict(delay=0.0)


def test_worked_example_meets_its_targets_exactly():
    designed = synthesis.synthesize(bandwidth=300e3, margin=60, **EXAMPLE, **CONTINUOUS)
    unity, margin = loop.continuous_crossover(loop_filter=designed, **EXAMPLE, **CONTINUOUS)
    assert unity == pytest.approx(300e3, rel=1e-6)
    assert margin == pytest.approx(60, abs=1e-6)


def test_worked_example_lands_near_the_published_values():
    designed = synthesis.synthesize(bandwidth=300e3, margin=60, **EXAMPLE, **CONTINUOUS)
    assert designed.r == pytest.approx(6.8e3, rel=0.1)
    assert designed.c == pytest.approx(303e-12, rel=0.12)
    assert designed.c2 == pytest.approx(22e-12, rel=0.1)


@pytest.mark.parametrize("bandwidth, margin", [(200e3, 50), (400e3, 65), (1e6, 45)])
def test_delays_are_paid_for(bandwidth, margin):
    designed = synthesis.synthesize(bandwidth=bandwidth, margin=margin, delay=2e-9, **EXAMPLE)
    unity, reached = loop.continuous_crossover(loop_filter=designed, delay=2e-9, **EXAMPLE)
    assert unity == pytest.approx(bandwidth, rel=1e-6)
    assert reached == pytest.approx(margin, abs=1e-6)


def test_bafra_loop_designed_with_its_delay_lands_near_its_targets_when_sampled():
    # The sampling costs well under a degree at 10 MHz, so a design for the delay alone holds
    designed = synthesis.synthesize(18.75e-6, 1.152e9, 8, loop.FREF, 10e6, 60, delay=60e-12)
    unity, margin = loop.crossover(18.75e-6, 1.152e9, 8, designed, delay=60e-12)
    assert unity == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(60, abs=1.0)


def test_capacitors_follow_pump_current_and_resistor_its_inverse():
    single = synthesis.synthesize(bandwidth=300e3, margin=60, **EXAMPLE, **CONTINUOUS)
    double = synthesis.synthesize(bandwidth=300e3, margin=60, **(EXAMPLE | {"icp": 90e-6}), **CONTINUOUS)
    assert double.c2 / single.c2 == pytest.approx(2, rel=1e-9)
    assert double.c / single.c == pytest.approx(2, rel=1e-9)
    assert double.r / single.r == pytest.approx(0.5, rel=1e-9)


def test_zero_and_pole_straddle_the_crossover():
    designed = synthesis.synthesize(bandwidth=300e3, margin=60, **EXAMPLE, **CONTINUOUS)
    zero = 1 / (2 * math.pi * designed.r * designed.c)
    pole = 1 / (2 * math.pi * designed.r * designed.c * designed.c2 / (designed.c + designed.c2))
    assert math.sqrt(zero * pole) == pytest.approx(300e3, rel=1e-9)
    assert zero < 300e3 < pole


@pytest.mark.parametrize("change", [{"margin": 90}, {"margin": 0}, {"bandwidth": 25e6}, {"icp": -45e-6},
                                    {"gain": math.nan}, {"n": 0}, {"delay": 1e-6},
                                    {"delay": -1e-9}])
def test_impossible_or_garbled_request_fails(change):
    request = EXAMPLE | CONTINUOUS | {"bandwidth": 300e3, "margin": 60} | change
    with pytest.raises(ValueError):
        synthesis.synthesize(**request)
