import importlib.util
import math
from pathlib import Path

import pytest

from bafra import oscillator, trim


def vco_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "vco.py"
    spec = importlib.util.spec_from_file_location("vco_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = vco_bench()


def point(band, frequency, divided=True, counted=True, dv=0.0):
    return oscillator.Oscillation(band, dv, frequency, frequency > 0, divided, counted)


def ladder(low_ghz, high_ghz, step_ghz=0.1):
    low = [point(band, (low_ghz + step_ghz * band) * 1e9) for band in range(oscillator.BANDS)]
    high = [point(band, (high_ghz + step_ghz * band) * 1e9) for band in range(oscillator.BANDS)]
    return low, high


# OVERLAP

def test_overlap_of_a_working_chain():
    low, high = ladder(2.0, 2.4)
    figures = bench.overlap_figures(bench.band_overlaps(low, high, [True] * oscillator.BANDS))
    assert figures["overlap_broken_pairs"] == 0
    assert figures["overlap_pct"] == pytest.approx(100.0 * 0.3 / 5.25)    # band 30's top 5.4 GHz, band 31's bottom 5.1
    assert figures["overlap_worst_band"] == 30
    high[5] = point(5, 2.62e9)
    figures = bench.overlap_figures(bench.band_overlaps(low, high, [True] * oscillator.BANDS))
    assert figures["overlap_pct"] == pytest.approx(100.0 * 0.02 / 2.61)
    assert figures["overlap_worst_band"] == 5


def test_stopped_band_leaves_the_overlap_out():
    low, high = ladder(2.0, 2.4)
    working = [True] * oscillator.BANDS
    working[12] = False
    overlaps = bench.band_overlaps(low, high, working)
    assert overlaps[11] is None and overlaps[12] is None
    figures = bench.overlap_figures(overlaps)
    assert figures["overlap_broken_pairs"] == 2
    assert "overlap_pct" not in figures and "overlap_worst_band" not in figures


# DIVIDER

def test_first_failure_names_the_lowest_band():
    low, high = ladder(1.0, 1.2)
    assert bench.first_failure(low, high, "divided") is None
    high[20] = point(20, 1.2e9, divided=False)
    low[25] = point(25, 1e9, divided=None)
    assert bench.first_failure(low, high, "divided") == 20
    assert bench.first_failure(high, low, "divided") == 20
    assert bench.first_failure(low, high, "counted") is None


def test_fail_band_is_printed_only_on_a_failure():
    low, high = ladder(1.0, 1.2)
    assert bench.divider_figures(low, high) == {"divider_ok": 1, "count_ok": 1}
    low[7] = point(7, 1.7e9, counted=None)
    assert bench.divider_figures(low, high) == {"divider_ok": 1, "count_ok": 0, "count_fail_band": 7}


# TRIM

def test_trim_codes_follow_band_for_and_the_gain():
    low, high = ladder(2.0, 2.4)
    picks = bench.trim_codes(low, high, [True] * oscillator.BANDS)
    band, code = picks[8]
    assert band == 10    # 3.2 GHz is the middle of band 10
    assert code == pytest.approx(trim.ideal_code(8, 0.4e9 / 0.5))
    assert picks[6][1] < picks[10][1]
    figures = bench.trim_figures(picks)
    assert figures["trim_unreached"] == 0
    assert figures["trim_n8_band"] == 10
    assert figures["trim_code_min"] == pytest.approx(picks[6][1])
    assert figures["trim_code_max"] == pytest.approx(picks[10][1])


def test_trim_codes_mark_an_unreachable_target():
    low, high = ladder(1.0, 1.1, step_ghz=0.0)
    assert all(pick is None for pick in bench.trim_codes(low, high, [True] * oscillator.BANDS).values())


def test_unreached_n_leaves_the_code_range_out():
    low, high = ladder(2.0, 2.4)
    picks = bench.trim_codes(low, high, [True] * oscillator.BANDS)
    picks[10] = None
    figures = bench.trim_figures(picks)
    assert figures["trim_unreached"] == 1
    assert "trim_n10_band" not in figures and "trim_n10_code" not in figures
    assert "trim_code_min" not in figures and "trim_code_max" not in figures
    assert figures["trim_n9_band"] == picks[9][0]


# COMMON MODE

def test_common_mode_point_interpolates_within_the_band():
    low, high = ladder(2.0, 2.4)
    band, dv = bench.common_mode_point(low, high, [True] * oscillator.BANDS)
    assert band == 10
    assert dv == pytest.approx(0.0)
    band, dv = bench.common_mode_point(low, high, [True] * oscillator.BANDS, target=3.25e9)
    assert band == 10    # 3.25 GHz sits 0.05 GHz from band 10's middle and 0.05 GHz from band 11's
    assert dv == pytest.approx(-0.25 + 0.5 * 0.25 / 0.4)


def test_common_mode_point_needs_a_working_band():
    low, high = ladder(2.0, 2.4)
    working = [True] * oscillator.BANDS
    for band in (8, 9, 10, 11, 12):
        working[band] = False
    assert bench.common_mode_point(low, high, working) is None


def test_refined_dv_follows_a_bowed_curve():
    def curve(dv):
        return 2.919e9 + 1.946e9 * dv + 4.36e9 * dv ** 2

    dv = bench.refined_dv(curve(-0.25), 0.0, curve(0.0), curve(0.25))
    assert curve(dv) == pytest.approx(3.2e9)
    assert 0.0 < dv < 0.25


def test_refined_dv_keeps_a_straight_line():
    dv = bench.refined_dv(2.8e9, 0.0, 3.0e9, 3.2e9, target=3.1e9)
    assert dv == pytest.approx(0.125)
    assert bench.refined_dv(3.2e9, -0.25, 3.2e9, 3.6e9) == -0.25


def runs(centre=3.2e9, up=3.203e9, down=3.198e9, lower=3.18e9, upper=3.22e9):
    frequencies = {"centre": centre, "up": up, "down": down, "lower": lower, "upper": upper}
    return {name: point(10, frequency) for name, frequency in frequencies.items()}


def test_rejection_of_known_shifts():
    figures = bench.rejection_figures(runs())
    assert figures["cm_shift_up_mhz"] == pytest.approx(3.0)
    assert figures["cm_shift_down_mhz"] == pytest.approx(-2.0)
    assert figures["diff_gain_mhz_per_v"] == pytest.approx(1000.0)
    assert figures["cm_rejection_db"] == pytest.approx(20 * math.log10(1000.0 / 60.0))   # 3 MHz over 50 mV


def test_stopped_run_leaves_the_rejection_out():
    assert bench.rejection_figures(runs(down=0.0)) == {}


def test_rejection_needs_a_common_mode_shift():
    figures = bench.rejection_figures(runs(up=3.2e9, down=3.2e9))
    assert figures["cm_shift_up_mhz"] == 0.0
    assert "cm_rejection_db" not in figures


def test_common_mode_runs_start_from_a_step_cut_in_the_sweep(monkeypatch):
    low, high = ladder(2.0, 2.4)
    caps = []

    def fake_measure(*args, step_max=oscillator.STEP_MAX, common_mode=0.0, **kwargs):
        caps.append(step_max)
        return point(args[3], 3.2e9 + 1e8 * common_mode, dv=args[4])

    monkeypatch.setattr(bench.oscillator, "measure_band", fake_measure)
    bench.common_mode([], [None, None], 0.7, (), None, low, high, [True] * oscillator.BANDS)
    assert caps == [oscillator.STEP_MAX] * 6
    caps.clear()
    low[10].step_cut = 3e-12
    figures = bench.common_mode([], [None, None], 0.7, (), None, low, high, [True] * oscillator.BANDS)
    assert caps == [3e-12] * 6
    assert figures["cm_band"] == 10
