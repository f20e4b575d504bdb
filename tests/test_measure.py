import math

import numpy as np
import pytest

from bafra.measure import (
    MeasureError,
    average_power,
    crossings,
    cycle_slips,
    frequency,
    lock_decision,
    phase_offsets,
    read_wrdata,
    reference_step,
    spur_dbc,
    static_phase_error,
    worst,
)

FREF = 400e6
TREF = 1 / FREF
FOUT = 8 * FREF


def train(count, period, delay=0.0):
    return delay + period * np.arange(count)


# WAVEFORM FILES

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(ref) v(fb)\n"
                           " 0.00000000e+00  7.00000000e-01 -1.0e-03\n"
                           " 1.00000000e-12  6.50000000e-01  2.5e-01\n\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["time"] == pytest.approx([0.0, 1e-12])
    assert data["v(fb)"] == pytest.approx([-1e-3, 0.25])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n   \n", "empty"),
    ("0.0 1.0\n1.0 2.0\n", "no vector names"),
    ("time v(out)\n", "no data rows"),
    ("time time\n0.0 0.1\n", "repeated vector name"),
    ("time v(out)\n0.0 0.1\n1e-12 0.2 0.3\n", "line 3 has 3 columns"),
    ("time v(out)\n0.0 0.1\n\n1e-12 0.2x\n", "line 4, column v\\(out\\): '0.2x' is not a number"),
    ("time v(out)\n0.0 0.1 0.2\n1e-12 0.2 0.3\n", "line 2 has 3 columns"),
    ("time v(out)\n0.0 nan\n", "line 2, column v\\(out\\): value nan is not finite"),
])
def test_read_wrdata_rejects(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        read_wrdata(str(tmp_path / "absent.txt"))
    assert issubclass(MeasureError, ValueError)


# EDGES AND FREQUENCY

def test_crossings_of_ramp():
    t = np.linspace(0, 4e-9, 9)
    v = np.abs(t - 2e-9) * 1e8                       # V shape, 0.2 V at both ends
    assert crossings(t, v, 0.05, "fall") == pytest.approx([1.5e-9], abs=1e-18)
    assert crossings(t, v, 0.05, "rise") == pytest.approx([2.5e-9], abs=1e-18)
    assert crossings(t, v, 0.05, "both") == pytest.approx([1.5e-9, 2.5e-9], abs=1e-18)
    assert len(crossings(t, v, 0.5)) == 0


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert crossings(t, v, 0.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.0, "fall") == pytest.approx([3.0])


@pytest.mark.parametrize("t, v, edge, message", [
    ([0, 1, 2], [0, 1], "rise", "samples"),
    ([0], [0], "rise", "at least 2"),
    ([0, 1, 1], [0, 1, 2], "rise", "does not increase"),
    ([0, 1, 2], [0, 1, 2], "up", "rise, fall or both"),
])
def test_crossings_rejects(t, v, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.5, edge)


def test_frequency_of_sine():
    rng = np.random.default_rng(7)
    f = 3.21e9
    t = np.cumsum(rng.uniform(0.5e-12, 2e-12, 20000))
    v = 0.3 * np.sin(2 * np.pi * f * t + 0.4)
    assert frequency(crossings(t, v, 0.0, "rise")) == pytest.approx(f, rel=1e-6)
    assert frequency(crossings(t, v, 0.0, "fall")) == pytest.approx(f, rel=1e-6)
    with pytest.raises(MeasureError, match="at least 2 edges"):
        frequency([1e-9])


# PHASE DETECTOR VIEW

def test_phase_offsets_sign():
    ref = train(20, TREF, 1e-9)
    times, offsets = phase_offsets(ref, ref + 7e-12)
    assert len(times) == 20
    assert offsets == pytest.approx(np.full(20, 7e-12), abs=1e-15)
    _, offsets = phase_offsets(ref, ref - 7e-12)
    assert offsets == pytest.approx(np.full(20, -7e-12), abs=1e-15)


def test_phase_offsets_skips_unmatched_reference():
    ref = train(10, TREF)
    fb = np.delete(ref, 4) + 3e-12
    times, offsets = phase_offsets(ref, fb)
    assert len(times) == 9
    assert ref[4] not in times
    assert offsets == pytest.approx(np.full(9, 3e-12), abs=1e-15)


def test_cycle_slips():
    rng = np.random.default_rng(11)
    ref = train(60, TREF, 1e-9)
    stop = ref[-1] + TREF

    # jitter across the reference edge is no slip
    fb = ref + rng.uniform(-3e-12, 3e-12, len(ref))
    assert cycle_slips(ref, fb, 0.0, stop) == 0

    assert cycle_slips(ref, np.delete(fb, 30), 0.0, stop) == 1
    assert cycle_slips(ref, np.sort(np.append(fb, ref[30] + 1e-9)), 0.0, stop) == 1
    assert cycle_slips(ref, np.delete(fb, 30), 0.0, ref[20]) == 0


# LOCK

def locked_loop(cycles=60, offset=5e-12, seed=3):
    rng = np.random.default_rng(seed)
    ref = train(cycles, TREF, 0.7e-9)
    fb = ref + offset + rng.normal(0, 2e-12, cycles)
    out = train(8 * cycles, 1 / FOUT, 0.7e-9 + offset)
    return ref, fb, out


def test_lock_decision_locked():
    ref, fb, out = locked_loop()
    result = lock_decision(ref, fb, out, 8, FREF)
    assert result["locked"] is True
    assert result["slips"] == 0
    assert result["mean_offset"] == pytest.approx(5e-12, abs=1.5e-12)
    assert result["worst_deviation"] < 10e-12
    assert result["frequency"] == pytest.approx(FOUT, rel=1e-9)
    assert abs(result["frequency_error_ppm"]) < 1e-3


def test_lock_decision_wander():
    ref, _, out = locked_loop()
    fb = ref + 40e-12 * np.sin(2 * np.pi * np.arange(len(ref)) / 20)
    result = lock_decision(ref, fb, out, 8, FREF)
    assert result["locked"] is False
    assert result["slips"] == 0
    assert result["worst_deviation"] == pytest.approx(40e-12, rel=0.05)


def test_lock_decision_frequency_off():
    ref, fb, _ = locked_loop()
    out = train(8 * len(ref), 1 / (FOUT * (1 + 200e-6)))
    result = lock_decision(ref, fb, out, 8, FREF)
    assert result["locked"] is False
    assert result["frequency_error_ppm"] == pytest.approx(200, abs=0.5)
    assert lock_decision(ref, fb, out, 8, FREF, ppm=300)["locked"] is True


def test_lock_decision_slip():
    ref, fb, out = locked_loop()
    result = lock_decision(ref, np.delete(fb, 50), out, 8, FREF)
    assert result["locked"] is False
    assert result["slips"] == 1


def test_lock_decision_feedback_lagging_at_end_of_run():
    ref, fb, out = locked_loop(offset=20e-12)
    assert lock_decision(ref, fb[:-1], out, 8, FREF)["locked"] is True


def test_lock_decision_too_few_edges():
    ref, fb, out = locked_loop(cycles=40)
    with pytest.raises(MeasureError, match="41 reference edges"):
        lock_decision(ref, fb, out, 8, FREF)


def test_worst_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([3.0, -1.0]) == 3.0
    assert worst([-1.0, 3.0]) == 3.0

    ref, _, out = locked_loop(cycles=41)
    offsets = np.zeros(41)
    offsets[0], offsets[39] = 30e-12, -10e-12
    deviations = []
    for order in (offsets, offsets[[39] + list(range(1, 39)) + [0, 40]]):
        deviations.append(lock_decision(ref, ref + order, out, 8, FREF)["worst_deviation"])
    assert deviations[0] == pytest.approx(29.5e-12, abs=1e-16)
    assert deviations[1] == pytest.approx(29.5e-12, abs=1e-16)


def test_static_phase_error():
    ref, fb, _ = locked_loop(offset=-7e-12)
    error = static_phase_error(ref, fb)
    assert error == pytest.approx(7e-12, abs=1.5e-12)
    assert error == pytest.approx(abs(lock_decision(ref, fb, fb, 1, FREF)["mean_offset"]))
    with pytest.raises(MeasureError, match="no feedback edge"):
        static_phase_error(ref, ref[:5] + 1e-9)


# SPECTRUM

def modulated_clock(amplitude, count=1000, phase=0.3):
    nominal = train(count, 1 / FOUT, 0.2e-9)
    return nominal + amplitude * np.sin(2 * np.pi * FREF * nominal + phase)


def test_spur_of_known_modulation():
    expected = 20 * math.log10(2 * math.pi * FOUT * 1e-12 / 2)
    edges = modulated_clock(1e-12)
    assert spur_dbc(edges, FREF, 0.0, 1.0) == pytest.approx(expected, abs=0.3)
    assert spur_dbc(edges, FREF, 20e-9, 57.3e-9) == pytest.approx(expected, abs=0.3)
    assert spur_dbc(modulated_clock(0.5e-12, phase=2.0), FREF, 0.0, 1.0) == \
        pytest.approx(expected - 20 * math.log10(2), abs=0.3)


def test_spur_of_clean_clock():
    edges = train(1000, 1 / FOUT, 200e-9)
    spur = spur_dbc(edges, FREF, 0.0, 1.0)
    assert math.isfinite(spur)
    assert spur < -150


def test_spur_too_few_edges():
    with pytest.raises(MeasureError, match="at least 6"):
        spur_dbc(train(4, 1 / FOUT), FREF, 0.0, 1.0)


# SUPPLY

def square_current():
    corners = [0.0]
    for k in range(10):
        corners += [k * 10e-9 + 0.5e-12, k * 10e-9 + 5e-9 - 0.5e-12,
                    k * 10e-9 + 5e-9 + 0.5e-12, (k + 1) * 10e-9 - 0.5e-12]
    corners.append(100e-9)
    levels = [2e-3] + [3e-3, 3e-3, 1e-3, 1e-3] * 10 + [2e-3]
    rng = np.random.default_rng(5)
    t = np.unique(np.concatenate((corners, rng.uniform(0, 100e-9, 3000))))
    return t, np.interp(t, corners, levels)


def test_average_power_of_square_current():
    t, current = square_current()
    assert average_power(t, current, 0.7, 10e-9, 90e-9) == pytest.approx(1.4e-3, rel=1e-9)
    assert average_power(t, current, 0.7, 21.2e-9, 23.7e-9) == pytest.approx(2.1e-3, rel=1e-9)
    assert average_power(t, current, np.full(len(t), 0.7), 36e-9, 39e-9) == \
        pytest.approx(0.7e-3, rel=1e-9)


def test_average_power_window_outside_data():
    t, current = square_current()
    with pytest.raises(MeasureError, match="outside the data"):
        average_power(t, current, 0.7, 50e-9, 120e-9)
    with pytest.raises(MeasureError, match="empty"):
        average_power(t, current, 0.7, 60e-9, 50e-9)


# REFERENCE STEP

@pytest.mark.parametrize("delay, step", [(0.8e-9, 50e-12), (1.24e-9, 50e-12), (0.8e-9, -50e-12)])
def test_reference_step(delay, step):
    rng = np.random.default_rng(9)
    ref = train(200, TREF, delay) + rng.normal(0, 0.1e-12, 200)
    ref[100:] += step
    measured = reference_step(ref, TREF, ref[100] - 1e-9, ref[100] - 1e-9)
    assert measured == pytest.approx(step, abs=0.1e-12)
    with pytest.raises(MeasureError, match="edges before"):
        reference_step(ref, TREF, 0.0, 1.0)
