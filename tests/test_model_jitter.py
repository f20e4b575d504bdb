import math

import numpy as np
import pytest

from bafra.model import jitter, loop

NOMINAL = loop.Loop(icp=18.75e-6, gain=1.152e9, n=8, loop_filter=loop.Filter.nominal(), delay=60e-12)


def test_isf_phase_noise_by_hand():
    # 0.25 * 1e-22 / (2 * 1e-30 * (2 pi 1e6)^2) = 3.1663e-7, or -64.99 dBc/Hz
    level = jitter.isf_phase_noise(1e6, isf_rms=0.5, current_psd=1e-22, qmax=1e-15)
    assert level == pytest.approx(3.1663e-7, rel=1e-4)


def test_isf_phase_noise_scales_with_stages_offset_and_charge():
    single = jitter.isf_phase_noise(1e6, 0.5, 1e-22, 1e-15)
    assert jitter.isf_phase_noise(1e6, 0.5, 1e-22, 1e-15, stages=4) == pytest.approx(4 * single)
    assert jitter.isf_phase_noise(1e7, 0.5, 1e-22, 1e-15) == pytest.approx(single / 100)
    assert jitter.isf_phase_noise(1e6, 0.5, 1e-22, 2e-15) == pytest.approx(single / 4)
    assert jitter.isf_phase_noise(1e6, 1.0, 1e-22, 1e-15) == pytest.approx(single * 4)


@pytest.mark.parametrize("change", [{"isf_rms": 0.0}, {"current_psd": math.nan}, {"qmax": -1e-15},
                                    {"stages": 0}, {"stages": 2.5}, {"offset": 0.0}])
def test_isf_phase_noise_rejects_garbled_input(change):
    arguments = {"offset": 1e6, "isf_rms": 0.5, "current_psd": 1e-22, "qmax": 1e-15} | change
    with pytest.raises(ValueError):
        jitter.isf_phase_noise(**arguments)


def test_flat_psd_integrates_exactly():
    offset = jitter.offsets()
    # 1e-14 rad^2/Hz over 200 MHz less 10 kHz, at 3.2 GHz
    expected = math.sqrt(1e-14 * (200e6 - 10e3)) / (2 * math.pi * 3.2e9)
    assert jitter.rms_jitter(offset, np.full_like(offset, 1e-14), 3.2e9) == pytest.approx(expected, rel=1e-9)


def test_falling_psd_integrates_closely():
    offset = jitter.offsets()
    psd = 1.0 / offset ** 2
    expected = math.sqrt(1 / 10e3 - 1 / 200e6) / (2 * math.pi * 3.2e9)
    assert jitter.rms_jitter(offset, psd, 3.2e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["lengths", "nan", "order", "negative"])
def test_rms_jitter_rejects_garbled_input(case):
    offset = jitter.offsets()
    psd = np.full_like(offset, 1e-14)
    if case == "lengths":
        psd = psd[1:]
    elif case == "nan":
        psd[5] = math.nan
    elif case == "order":
        offset = offset[::-1]
    else:
        psd[5] = -1e-14
    with pytest.raises(ValueError):
        jitter.rms_jitter(offset, psd, 3.2e9)


def test_reference_floor_is_multiplied_by_n_inside_the_loop():
    estimate = jitter.estimate(NOMINAL, oscillator_ssb=0.0, pump_psd=0.0)
    assert estimate.ssb_dbc("reference")[0] == pytest.approx(-150 + 20 * math.log10(8), abs=0.01)
    assert estimate.carrier == pytest.approx(3.2e9)


def test_oscillator_passes_outside_the_loop_and_only_its_folded_part_inside():
    # Inside the loop the output takes the images at the reference harmonics, 2 L(k fref) summed over k != 0
    estimate = jitter.estimate(NOMINAL, oscillator_ssb=lambda offset: 1e-12 * (200e6 / offset) ** 2, pump_psd=0.0)
    oscillator = estimate.ssb_dbc("oscillator")
    assert oscillator[-1] == pytest.approx(-120, abs=0.5)
    images = sum(1e-12 * (200e6 / (harmonic * 400e6)) ** 2 for harmonic in range(1, loop.ALIASES + 1))
    assert oscillator[0] == pytest.approx(10 * math.log10(2 * images), abs=0.1)


def test_pump_noise_inside_the_loop():
    estimate = jitter.estimate(NOMINAL, oscillator_ssb=0.0, pump_psd=1e-24)
    expected = (2 * math.pi * 8 / 18.75e-6) ** 2 * 1e-24
    assert estimate.sources["pump"][0] == pytest.approx(expected, rel=0.04)


def test_pump_noise_as_a_function():
    flat = jitter.estimate(NOMINAL, 0.0, 1e-24)
    shaped = jitter.estimate(NOMINAL, 0.0, lambda offset: 1e-24 * (1 + 1e6 / offset))
    assert shaped.sources["pump"][0] / flat.sources["pump"][0] == pytest.approx(1 + 1e6 / 10e3, rel=1e-3)
    assert shaped.sources["pump"][-1] / flat.sources["pump"][-1] == pytest.approx(1.005, rel=1e-3)


def test_resistor_noise_follows_absolute_temperature():
    warm = jitter.estimate(NOMINAL, 0.0, 0.0, temperature=25.0)
    hot = jitter.estimate(NOMINAL, 0.0, 0.0, temperature=2 * 298.15 - 273.15)
    np.testing.assert_allclose(hot.sources["resistor"], 2 * warm.sources["resistor"], rtol=1e-9)
    # Far inside the loop the output phase per volt is 2 pi N C s / Icp
    offset = warm.offset[0]
    by_hand = (2 * math.pi * 8 * 3.25e-12 * 2 * math.pi * offset / 18.75e-6) ** 2 * 4 * 1.380649e-23 * 298.15 * 24e3
    assert warm.sources["resistor"][0] == pytest.approx(by_hand, rel=0.04)


def test_sources_add_in_power():
    def ssb(offset):
        return jitter.isf_phase_noise(offset, 0.4, 4e-23, 2e-15, stages=4)

    estimate = jitter.estimate(NOMINAL, ssb, 2e-24)
    parts = [estimate.jitter(name) for name in estimate.sources]
    assert estimate.jitter() == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)
    assert all(part > 0 for part in parts)


@pytest.mark.parametrize("case", ["array", "nan", "negative", "not a loop", "temperature"])
def test_estimate_rejects_garbled_input(case):
    arguments = {"loop": NOMINAL, "oscillator_ssb": 1e-12, "pump_psd": 1e-24}
    if case == "array":
        arguments["pump_psd"] = np.full(len(jitter.offsets()), 1e-24)
    elif case == "nan":
        arguments["oscillator_ssb"] = math.nan
    elif case == "negative":
        arguments["pump_psd"] = -1e-24
    elif case == "not a loop":
        arguments["loop"] = loop.Filter.nominal()
    else:
        arguments["temperature"] = -300.0
    with pytest.raises((ValueError, TypeError)):
        jitter.estimate(**arguments)
