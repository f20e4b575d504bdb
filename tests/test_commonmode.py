import numpy as np
import pytest

from bafra import commonmode, decks
from bafra.measure import MeasureError

TIME = np.linspace(0.0, 1.2e-6, 12001)


def waves(mean, plate=0.4, vcm=0.35, dv=0.2):
    return {"time": TIME, "v(vcp)": vcm + mean + dv / 2, "v(vcn)": vcm + mean - dv / 2,
            "v(vcb)": np.full_like(TIME, plate), "v(vcm)": np.full_like(TIME, vcm)}


def test_common_mode_is_the_lines_mean_less_vcm():
    time, mean, plate = commonmode.common_mode(waves(np.full_like(TIME, 3e-3), plate=0.41))
    assert mean == pytest.approx(np.full_like(TIME, 3e-3))
    assert plate[0] == pytest.approx(0.41)


def test_common_mode_needs_every_line():
    garbled = waves(np.zeros_like(TIME))
    del garbled["v(vcb)"]
    with pytest.raises(MeasureError):
        commonmode.common_mode(garbled)


def test_settled_mean_over_the_end():
    value = np.where(TIME < 0.5e-6, 50e-3, -2e-3)
    assert commonmode.settled(TIME, value) == pytest.approx(-2e-3)


def test_settled_needs_a_long_enough_run():
    with pytest.raises(MeasureError):
        commonmode.settled(TIME[:2000], np.zeros(2000))


def test_drift_of_a_ramp():
    assert commonmode.drift(TIME, 1.8e3 * TIME) == pytest.approx(1.8e3)
    assert commonmode.drift(TIME, -4.4e3 * TIME) == pytest.approx(-4.4e3)


def test_recovery_of_a_decay():
    tau = 100e-9
    value = 50e-3 * np.exp(-TIME / tau) - 1e-3
    expected = tau * np.log(50e-3 / 5e-3)
    assert commonmode.recovery(TIME, value, -1e-3) == pytest.approx(expected, abs=0.2e-9)
    assert commonmode.recovery(TIME, -value - 2e-3, -1e-3) == pytest.approx(expected, abs=0.2e-9)


def test_recovery_against_the_settled_target():
    value = np.full_like(TIME, 4e-3)
    assert commonmode.recovery(TIME, value, 0.0) == 0.0
    with pytest.raises(MeasureError):
        commonmode.recovery(TIME, value, -2e-3)


def test_recovery_that_leaves_the_band_late_has_no_figure():
    value = np.where(TIME > 1.1e-6, 10e-3, 0.0)
    with pytest.raises(MeasureError):
        commonmode.recovery(TIME, value, 0.0)


def test_deck_starts_the_lines_and_plate():
    text = commonmode.deck([".include header.spice"], 0.7, 0.2, 0.05, 1e-6, plate=0.42)
    assert ".ic v(vcp)=0.50000 v(vcn)=0.30000" in text
    assert "v(vcb)=0.42000" in text
    assert "Xfilter vcp vcn vcb 0 0 0 vdd 0 filter" in text
    assert decks.DONE in text
    assert "v(vcb)" not in commonmode.deck([], 0.7, 0.0, 0.0, 1e-6).split(".ic", 1)[1].splitlines()[0]


def test_progress_marks_pause_before_the_end():
    before, after = decks.progress_marks(500e-9, 100e-9)
    assert before == [f"stop when time = {mark:.6g}" for mark in (1e-7, 2e-7, 3e-7, 4e-7)]
    assert after[0] == f"echo {decks.PROGRESS} 100 ns of 500 ns"
    assert after.count("resume") == 4


def test_progress_marks_of_a_short_run():
    assert decks.progress_marks(40e-9, 50e-9) == ([], [])
