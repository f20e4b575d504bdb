import math

import numpy as np
import pytest

from bafra.model import spur


def test_bessel_ratio_at_unit_index():
    # J0(1) = 0.7651976866 and J1(1) = 0.4400505857
    assert spur.reference_spur_dbc(400e6, 1.0, 400e6) == pytest.approx(20 * math.log10(0.4400505857 / 0.7651976866),
                                                                       abs=1e-6)


def test_small_index_meets_half_beta():
    # 1 GHz/V and 1 mV of ripple at 400 MHz give 2.5 mrad
    assert spur.modulation_index(1e9, 1e-3, 400e6) == pytest.approx(2.5e-3)
    assert spur.reference_spur_dbc(1e9, 1e-3, 400e6) == pytest.approx(-58.062, abs=0.002)
    assert spur.narrowband_spur_dbc(1e9, 1e-3, 400e6) == pytest.approx(-58.062, abs=0.002)


def test_doubled_ripple_adds_six_decibels():
    single = spur.reference_spur_dbc(1e9, 1e-3, 400e6)
    assert spur.reference_spur_dbc(1e9, 2e-3, 400e6) - single == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert spur.reference_spur_dbc(1e9, 1e-3, 800e6) - single == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_no_ripple_gives_no_spur():
    assert spur.reference_spur_dbc(1e9, 0.0, 400e6) == -math.inf


@pytest.mark.parametrize("gain, ripple, fref", [(1e9, -1e-3, 400e6), (1e9, math.nan, 400e6), (0.0, 1e-3, 400e6),
                                                (1e9, 1e-3, -400e6), (1e9, 1.0, 400e6)])
def test_garbled_or_overmodulated_fails(gain, ripple, fref):
    with pytest.raises(ValueError):
        spur.reference_spur_dbc(gain, ripple, fref)


def ripple_trace(amplitude, frequency, periods=12, points=3001):
    time = np.linspace(0, periods / 400e6, points)
    voltage = 0.35 + amplitude * np.sin(2 * np.pi * frequency * time + 0.7) + 3e-3 * np.sin(2 * np.pi * 1.2e9 * time)
    return time, voltage


def test_ripple_amplitude_of_a_known_tone():
    time, voltage = ripple_trace(2e-3, 400e6)
    assert spur.ripple_amplitude(time, voltage, 400e6) == pytest.approx(2e-3, rel=0.005)


def test_ripple_at_another_frequency_reads_nothing():
    time, voltage = ripple_trace(2e-3, 800e6)
    assert spur.ripple_amplitude(time, voltage, 400e6) < 2e-5


def test_ripple_on_an_uneven_time_base():
    time = np.sort(np.random.default_rng(3).uniform(0, 10 / 400e6, 4000))
    voltage = 1e-3 * np.cos(2 * np.pi * 400e6 * time)
    assert spur.ripple_amplitude(time, voltage, 400e6) == pytest.approx(1e-3, rel=0.005)


@pytest.mark.parametrize("case", ["short", "lengths", "order", "nan"])
def test_garbled_trace_fails(case):
    time, voltage = ripple_trace(2e-3, 400e6)
    if case == "short":
        time, voltage = time[:200], voltage[:200]
    elif case == "lengths":
        voltage = voltage[:-1]
    elif case == "order":
        time = time[::-1]
    else:
        voltage[10] = math.nan
    with pytest.raises(ValueError):
        spur.ripple_amplitude(time, voltage, 400e6)
