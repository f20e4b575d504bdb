import importlib.util
from pathlib import Path

import pytest

from bafra import oscillator

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TARGETS = [n * 400e6 for n in range(6, 11)]

# Bands of the ring at ff (band 16 far above every target) and at tt, as the sign-off run measured them
FAST = {band: 2.2584e9 + 0.2158e9 * band for band in range(32)}
TYPICAL = {band: 3.636e9 * 1.05 ** (band - 16) for band in range(32)}


def fake_oscillator(monkeypatch, table):
    runs = []

    def probe(includes, folder, vdd, band, dv, n=8, reference=None, **options):
        runs.append(("probe", band))
        return table[band] * 1.003, 0.33, 1.0, False

    def measure_band(includes, folder, vdd, band, dv, n=8, period=None, trip=None, reference=None, **options):
        assert trip is not None and period is not None
        runs.append(("run", band))
        return oscillator.Oscillation(band, dv, table[band], True, True, True, 1.0, trip)

    monkeypatch.setattr(oscillator, "probe", probe)
    monkeypatch.setattr(oscillator, "measure_band", measure_band)
    monkeypatch.setattr(bench.Oscillator, "read_waves", lambda self, key, point: None)
    return bench.Oscillator([], Path("."), 0.7, None, lambda text: None), runs


@pytest.mark.parametrize("table", [FAST, TYPICAL])
def test_search_picks_the_bands_of_a_search_over_every_band(monkeypatch, table):
    ring, runs = fake_oscillator(monkeypatch, table)
    picks = [ring.search(target) for target in TARGETS]
    assert picks == [bench.rtl_band(table, target) for target in TARGETS]
    assert runs[0] == ("probe", bench.FIRST_BAND)
    assert [kind for kind, _ in runs].count("probe") == 1


def test_a_probed_band_beyond_every_bracket_is_never_run(monkeypatch):
    ring, runs = fake_oscillator(monkeypatch, FAST)
    for target in TARGETS:
        ring.search(target)
    assert ("run", bench.FIRST_BAND) not in runs
    assert sorted(band for kind, band in runs if kind == "run") == list(range(10))


def test_a_probed_band_inside_a_bracket_is_run(monkeypatch):
    ring, runs = fake_oscillator(monkeypatch, TYPICAL)
    for target in TARGETS:
        ring.search(target)
    assert ("run", bench.FIRST_BAND) in runs
    assert ring.frequencies()[bench.FIRST_BAND] == TYPICAL[bench.FIRST_BAND]


def test_next_band_may_pick_an_estimated_band():
    estimates = {16: 3.2e9}
    assert bench.next_band(estimates, 3.2e9, estimates) == 16
    assert bench.next_band(estimates, 3.2e9) != 16


def test_a_step_cut_caps_every_later_run(monkeypatch):
    steps = []

    def measure_band(includes, folder, vdd, band, dv, n=8, period=None, trip=None, reference=None,
                     step_max=oscillator.STEP_MAX, **options):
        steps.append(step_max)
        cut = 3e-12 if band == 2 else None
        return oscillator.Oscillation(band, dv, FAST[band], True, True, True, 1.0, trip, step_cut=cut)

    monkeypatch.setattr(oscillator, "measure_band", measure_band)
    monkeypatch.setattr(bench.Oscillator, "read_waves", lambda self, key, point: None)
    ring = bench.Oscillator([], Path("."), 0.7, None, lambda text: None)
    ring.trip = 0.33
    for band in (1, 2, 3, 4):
        ring.at(band, period=400e-12)
    assert steps == [oscillator.STEP_MAX, oscillator.STEP_MAX, 3e-12, 3e-12]
