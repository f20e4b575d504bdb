import numpy as np
import pytest

from bafra import offset, window

VDD = 0.7
RECEIVER = 12e-12


def pulses(time, starts, length, high=1.0):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.where((time >= start) & (time < start + length), high, wave)
    return wave


def sweep_waves(lags, trip_up=31e-12, trip_down=29e-12, set_delay=100e-12, clear_delay=80e-12):
    """A detector run's waves: receiver outputs late by RECEIVER, and a window set beyond the trip points,
    changing level set_delay or clear_delay after each reference edge."""
    reference, feedback = offset.edge_times(lags)
    time = np.arange(0, len(lags) * offset.PERIOD, 1e-12)
    fed = [edge for edge in feedback if edge is not None]
    level = np.zeros_like(time)
    now = 0.0
    for edge, lag in zip(reference, lags):
        wanted = float(lag is not None and (lag > trip_up or lag < -trip_down))
        if wanted != now:
            level = np.where(time >= edge + (set_delay if wanted else clear_delay), wanted, level)
            now = wanted
    return {"time": time,
            "v(ref)": pulses(time, reference, offset.PERIOD / 2, VDD),
            "refd": pulses(time, [edge + RECEIVER for edge in reference], offset.PERIOD / 2) - 0.5,
            "fbd": pulses(time, [edge + RECEIVER for edge in fed], offset.PERIOD / 2) - 0.5,
            "v(window)": level * VDD}


# SWEEPS

def test_coarse_lags_end_on_the_largest_lag():
    coarse = window.coarse_lags()
    assert len(coarse) == 7
    assert coarse[-1] == pytest.approx(60e-12)
    assert coarse[0] == pytest.approx(12e-12)
    assert np.diff(coarse) == pytest.approx([8e-12] * 6)


def test_fine_lags_fill_the_bracket():
    probes = [12e-12, 20e-12, 28e-12, 36e-12, 44e-12]
    flags = [False, False, False, True, True]
    assert window.fine_lags(probes, flags) == pytest.approx([30e-12, 32e-12, 34e-12])


def test_fine_lags_below_a_first_probe_that_is_set():
    assert window.fine_lags([12e-12, 20e-12], [True, True]) == pytest.approx([6e-12, 8e-12, 10e-12])


def test_fine_lags_in_any_order_and_none_without_a_set_probe():
    assert window.fine_lags([44e-12, 28e-12, 36e-12], [True, False, True]) == pytest.approx([30e-12, 32e-12, 34e-12])
    assert window.fine_lags([12e-12, 20e-12], [False, False]) == []
    with pytest.raises(window.WindowError):
        window.fine_lags([12e-12, 20e-12], [False])


def test_sweep_runs_late_then_early():
    assert window.sweep([1.0, 2.0]) == [1.0, 2.0, 0.0, -1.0, -2.0, 0.0]
    assert window.sweep([1.0], [3.0, 4.0], last=False) == [1.0, 0.0, -3.0, -4.0]


# TRIP POINT

def test_trip_point_between_clear_and_set():
    lags = np.array([10, 12, 14, 16]) * 1e-12
    assert window.trip_point(lags, [False, True, True, True]) == pytest.approx(11e-12)
    with pytest.raises(window.WindowError):
        window.trip_point(lags, [True, True, True, True])
    with pytest.raises(window.WindowError):
        window.trip_point(lags, [False] * 4)


def test_coarse_and_fine_readings_give_the_full_sweep_trip_point():
    full = window.LAGS
    flags = full > 31e-12
    coarse = window.coarse_lags()
    fine = window.fine_lags(coarse, np.array(coarse) > 31e-12)
    both = np.array(coarse + fine)
    assert window.trip_point(both, both > 31e-12) == pytest.approx(window.trip_point(full, flags))


# READINGS

def test_cycle_flags_read_each_cycle():
    lags = [0.0, 0.0, 20e-12, 40e-12, 0.0, -20e-12, -40e-12, 0.0]
    waves = sweep_waves(lags)
    cycles = [2, 3, 5, 6]
    inputs, flags = window.cycle_flags(waves, VDD, lags, cycles)
    assert inputs == pytest.approx([20e-12, 40e-12, -20e-12, -40e-12], abs=1.5e-12)
    assert list(flags) == [False, True, False, True]


def test_change_delays_from_the_reference_pin():
    lags = [0.0, 0.0, 20e-12, 40e-12, 0.0, -20e-12, -40e-12, 0.0]
    waves = sweep_waves(lags, set_delay=110e-12, clear_delay=80e-12)
    delays = window.change_delays(waves, VDD, lags, range(1, len(lags)))
    assert sorted(delays) == [3, 4, 6, 7]
    assert delays[3] == pytest.approx(110e-12, abs=1.5e-12)
    assert delays[4] == pytest.approx(80e-12, abs=1.5e-12)


def test_change_delays_need_a_cycle_before_and_a_long_enough_run():
    lags = [0.0, 40e-12, 0.0]
    waves = sweep_waves(lags)
    with pytest.raises(window.WindowError):
        window.change_delays(waves, VDD, lags, [0])
    short = {name: values[:len(values) // 2] for name, values in waves.items()}
    with pytest.raises(window.WindowError):
        window.levels(short, VDD, lags, [2])
