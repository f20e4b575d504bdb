import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bafra import offset
from bafra.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("detector", Path(__file__).resolve().parent.parent / "benches" / "detector.py")
detector = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector)

VDD = 0.7


# TRIP POINT

def test_trip_point_between_clear_and_set():
    lags = np.array([10, 12, 14, 16, 18]) * 1e-12
    flags = [False, False, True, True, True]
    assert detector.trip_point(lags, flags) == pytest.approx(13e-12)


def test_trip_point_either_order():
    lags = np.array([10, 12, 14, 16, 18]) * 1e-12
    flags = np.array([False, False, False, True, True])
    assert detector.trip_point(lags[::-1], flags[::-1]) == pytest.approx(15e-12)
    assert detector.trip_point(lags, flags) == pytest.approx(15e-12)


def test_trip_point_never_or_always_set_fails():
    lags = np.array([10, 12, 14]) * 1e-12
    with pytest.raises(MeasureError):
        detector.trip_point(lags, [False, False, False])
    with pytest.raises(MeasureError):
        detector.trip_point(lags, [True, True, True])


# WHOLE RUN

def synthetic_run(folder, trip_up, trip_down, charge=0.05e-15, step=0.5e-12):
    """A detector.txt whose window is set in each cycle where the lag passes the trip point of its sign."""
    lags = detector.schedule()
    reference, feedback = offset.edge_times(lags)
    time = np.arange(0.0, len(lags) * offset.PERIOD, step)
    refd = np.full_like(time, -0.25)
    fbd = np.full_like(time, -0.25)
    window = np.zeros_like(time)
    current = np.zeros_like(time)
    for start, rise, lag in zip(reference, feedback, lags):
        refd[(time >= start) & (time < start + offset.PERIOD / 2)] = 0.25
        fbd[(time >= rise) & (time < rise + offset.PERIOD / 2)] = 0.25
        if (lag > 0 and lag > trip_up) or (lag < 0 and -lag > trip_down):
            window[(time >= start + 0.2e-9) & (time < start + offset.PERIOD)] = VDD
    zero = reference[detector.START_CYCLES - 1]
    current[(time >= zero + 0.1e-9) & (time < zero + 0.15e-9)] = charge / 0.05e-9
    rows = np.column_stack((time, refd, fbd, window, current))
    header = " time refd fbd v(window) i(vlines)\n"
    (Path(folder) / "detector.txt").write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    return lags


def test_figures_known_answer(tmp_path):
    lags = synthetic_run(tmp_path, 27e-12, 23e-12)
    figures = detector.figures(tmp_path, VDD, lags)
    assert figures["trip_up_ps"] == pytest.approx(27.0, abs=1.1)
    assert figures["trip_down_ps"] == pytest.approx(23.0, abs=1.1)
    assert figures["charge_zero_fc"] == pytest.approx(0.05, rel=0.05)


def test_figures_signs_kept_apart(tmp_path):
    lags = synthetic_run(tmp_path, 35e-12, 15e-12)
    figures = detector.figures(tmp_path, VDD, lags)
    assert figures["trip_up_ps"] == pytest.approx(35.0, abs=1.1)
    assert figures["trip_down_ps"] == pytest.approx(15.0, abs=1.1)


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        detector.figures(tmp_path, VDD, detector.schedule())
