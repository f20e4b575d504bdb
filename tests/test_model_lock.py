import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bafra import logic, offset, window

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
INCLUDES = [".include header.spice", ".include cells.spice"]
DETECTOR = {"ref_up": 20e-12, "fb_down": 20e-12, "trip_up": 30.6e-12, "trip_down": 28.9e-12,
            "window_delay": 108e-12}
FILTER = {"force": 132.5, "preset": 20.6}


def measured_parameters():
    bands = {band: 1.2e9 * 1.06 ** band for band in range(4, 24)}
    picks = {n: min(bands, key=lambda band, n=n: abs(bands[band] - n * 400e6)) for n in range(6, 11)}
    gains = {n: 0.6 * bands[picks[n]] for n in picks}
    currents = {code: code * 0.625e-6 * 0.9 for code in (1, 15, 16, 18, 19, 20, 63)}
    return bench.lock_parameters(bands, picks, gains, currents)


# LOCK INPUTS

def test_lock_inputs_by_the_logic_keys():
    inputs = bench.lock_inputs(DETECTOR, FILTER, 7.8e-9)
    assert inputs == pytest.approx({"offset_ps": 15.0, "trip_up_ps": 30.6, "trip_down_ps": 28.9,
                                    "window_delay_ps": 108.0, "force_settle_ns": 132.5,
                                    "preset_settle_ns": 20.6, "bias_settle_ns": 7.8})


def test_lock_inputs_leave_out_what_was_not_measured():
    detector = {key: value for key, value in DETECTOR.items() if key != "trip_down"}
    inputs = bench.lock_inputs(detector, {"force": None, "preset": 20.6}, None)
    assert "trip_down_ps" not in inputs and "force_settle_ns" not in inputs and "bias_settle_ns" not in inputs
    assert inputs["trip_up_ps"] == pytest.approx(30.6)


def test_logic_parameters_hold_every_lock_key_and_no_stored_figure():
    inputs = bench.lock_inputs(DETECTOR, FILTER, 7.8e-9)
    params = bench.logic_parameters(measured_parameters(), inputs, (1.2, 1.2))
    assert bench.unmeasured(params) == []
    assert set(params) == set(logic.LOCK_KEYS) | {"curvature"}
    assert params["rscale"] == 1.2 and params["offset_ps"] == 15.0
    assert len(params["band_low_ghz"]) == len(params["band_high_ghz"]) == 32
    assert all(low < high for low, high in zip(params["band_low_ghz"], params["band_high_ghz"]))
    assert params["pump_factor"] == pytest.approx(0.9 * 1.2)


def test_logic_parameters_name_what_is_missing():
    inputs = bench.lock_inputs(DETECTOR, {"force": None, "preset": 20.6}, None)
    params = bench.logic_parameters(measured_parameters(), inputs, (1.0, 1.0))
    assert bench.unmeasured(params) == ["force_settle_ns", "bias_settle_ns"]
    with pytest.raises(bench.BenchError):
        bench.lock_time_us(params, (8,), "tt", "unused")


def test_lock_figures_cover_the_measured_keys():
    measured = set(logic.LOCK_KEYS) - {"band_low_ghz", "band_high_ghz", "rscale", "cscale"}
    assert set(bench.LOCK_FIGURES) == measured


def test_a_set_of_exactly_the_lock_keys_locks(tmp_path):
    params = {key: value for key, value in logic.parameters("tt").items() if key in logic.LOCK_KEYS}
    assert set(params) == set(logic.LOCK_KEYS)
    seconds = bench.lock_time_us(params, (8,), "tt", tmp_path)
    assert 1.5 < seconds < logic.LOCK_BUDGET * 1e6


# DETECTOR RUN

def test_detector_deck_places_the_sweep_before_the_held_cycle():
    sweep = window.sweep([20e-12, 40e-12])
    text, lags = bench.detector_deck(INCLUDES, VDD, 18, False, 0.3, sweep)
    assert lags == [0.0] * bench.SETTLE_CYCLES + sweep + [None] * bench.HELD_CYCLES
    assert "wrdata detector.txt" in text and "v(window)" in text and "refd fbd" in text
    _, fine = bench.detector_deck(INCLUDES, VDD, 18, True, None, [30e-12], held=False, name="detector_fine")
    assert fine == [0.0] * bench.RAMP_SETTLE_CYCLES + [30e-12]


def pulses(time, starts, length, high=1.0):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.where((time >= start) & (time < start + length), high, wave)
    return wave


def detector_sweep_waves(lags, trip_up, trip_down, set_delay=100e-12, clear_delay=80e-12):
    reference, feedback = offset.edge_times(lags)
    time = np.arange(0, len(lags) * offset.PERIOD, 1e-12)
    level, now = np.zeros_like(time), 0.0
    for edge, lag in zip(reference, lags):
        wanted = float(lag is not None and (lag > trip_up or lag < -trip_down))
        if wanted != now:
            level = np.where(time >= edge + (set_delay if wanted else clear_delay), wanted, level)
            now = wanted
    return {"time": time, "v(ref)": pulses(time, reference, offset.PERIOD / 2, VDD),
            "refd": pulses(time, reference, offset.PERIOD / 2) - 0.5,
            "fbd": pulses(time, [edge for edge in feedback if edge is not None], offset.PERIOD / 2) - 0.5,
            "v(window)": level * VDD}


def test_window_figures_from_a_coarse_and_a_fine_run():
    coarse = [0.0, 0.0] + window.sweep(window.coarse_lags()) + [None]
    first = detector_sweep_waves(coarse, 31e-12, 25e-12)
    fine = [0.0, 0.0] + window.sweep(window.fine_lags(window.coarse_lags(), np.array(window.coarse_lags()) > 31e-12),
                                     window.fine_lags(window.coarse_lags(), np.array(window.coarse_lags()) > 25e-12),
                                     last=False)
    second = detector_sweep_waves(fine, 31e-12, 25e-12, set_delay=110e-12)
    figures = bench.window_figures([(first, coarse), (second, fine)], VDD, lambda text: None)
    assert figures["trip_up"] == pytest.approx(31e-12, abs=0.1e-12)
    assert figures["trip_down"] == pytest.approx(25e-12, abs=0.1e-12)
    assert figures["window_delay"] == pytest.approx(110e-12, abs=1.5e-12)


def test_window_figures_without_a_trip_point_have_no_delay():
    lags = [0.0, 0.0] + window.sweep(window.coarse_lags()) + [None]
    waves = detector_sweep_waves(lags, 70e-12, 25e-12)
    figures = bench.window_figures([(waves, lags)], VDD, lambda text: None)
    assert "trip_up" not in figures and "window_delay" not in figures
    assert "trip_down" in figures
