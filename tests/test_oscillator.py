import numpy as np
import pytest

from bafra import oscillator
from bafra.measure import MeasureError

PERIOD = 1e-9
STOP = 60e-9
CYCLES = np.arange(60) * PERIOD + 0.25e-9


def rises(gaps, first=0.5):
    """Edge times at first and then after each gap, in clock cycles."""
    return (first + np.concatenate(([0], np.cumsum(gaps)))) * PERIOD


# DIVISION

def test_clean_divider_is_right_everywhere():
    spans, judged = oscillator.bad_spans(CYCLES, [rises([8] * 7)], 8, STOP)
    assert spans == []
    assert judged == pytest.approx(0.5e-9)
    assert oscillator.verdict(spans, judged, 0.0, 10e-9) is True
    assert oscillator.verdict(spans, judged, 40e-9, 50e-9) is True


@pytest.mark.parametrize("gaps", [[1, 1, 6] * 6, [4] * 12, [16] * 3, [7] * 7, [9] * 6])
def test_wrong_count_fails(gaps):
    spans, judged = oscillator.bad_spans(CYCLES, [rises(gaps)], 8, STOP)
    assert spans
    assert oscillator.verdict(spans, judged, 20e-9, 30e-9) is False


def test_start_is_judged_from_the_first_whole_period():
    spans, judged = oscillator.bad_spans(CYCLES, [rises([6, 8, 8, 8, 8, 8], first=7)], 8, STOP)
    assert spans == []
    assert judged == pytest.approx(13e-9)
    assert oscillator.verdict(spans, judged, 0.0, 10e-9) is None
    assert oscillator.verdict(spans, judged, 10e-9, 20e-9) is True


def test_edges_beside_a_ring_crossing_still_count_whole_periods():
    # Retimed edges 1 ps after a crossing, one of them 30 ps early: a crossing count would read 7 there
    train = rises([8] * 7, first=0.251)
    train[1] -= 0.03e-9
    spans, judged = oscillator.bad_spans(CYCLES, [train], 8, STOP)
    assert spans == []
    assert oscillator.verdict(spans, judged, 0.0, 50e-9) is True


def test_late_fault_lands_in_its_own_segment():
    spans, judged = oscillator.bad_spans(CYCLES, [rises([8, 8, 8, 7, 8, 8, 8])], 8, STOP)
    assert spans == [(pytest.approx(24.5e-9), pytest.approx(31.5e-9))]
    assert oscillator.verdict(spans, judged, 0.0, 20e-9) is True
    assert oscillator.verdict(spans, judged, 25e-9, 30e-9) is False
    assert oscillator.verdict(spans, judged, 35e-9, 45e-9) is True


def test_divider_that_stops_fails_after_its_last_edge():
    spans, judged = oscillator.bad_spans(CYCLES, [rises([8, 8])], 8, STOP)
    assert oscillator.verdict(spans, judged, 0.0, 16e-9) is True
    assert oscillator.verdict(spans, judged, 30e-9, 40e-9) is False


def test_every_level_must_pass():
    clean, glitched = rises([8] * 6), rises([1, 1, 6] * 6)
    for trains in ([clean, glitched], [glitched, clean]):
        spans, judged = oscillator.bad_spans(CYCLES, trains, 8, STOP)
        assert oscillator.verdict(spans, judged, 20e-9, 30e-9) is False


def test_silent_train_fails_the_whole_run():
    spans, judged = oscillator.bad_spans(CYCLES, [np.array([3e-9])], 8, STOP)
    assert spans == [(0.0, STOP)]
    assert oscillator.verdict(spans, judged, 50e-9, 60e-9) is False


@pytest.mark.parametrize("cycles, train", [
    (CYCLES[::-1], rises([8] * 6)),
    (CYCLES, rises([8] * 6)[::-1]),
    (np.append(CYCLES, np.nan), rises([8] * 6)),
])
def test_garbled_edges_are_refused(cycles, train):
    with pytest.raises(MeasureError):
        oscillator.bad_spans(cycles, [train], 8, STOP)


def test_dip_shows_only_at_the_levels_it_crosses():
    vdd = 0.7
    time = np.linspace(0.0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 6e-9), vdd, 0.0)
    value = np.where((time > 4e-9) & (time < 4.01e-9), 0.45, value)
    low, middle, high = oscillator.level_edges(time, value, vdd)
    assert len(low) == 1 and len(middle) == 1
    assert len(high) == 2


def test_level_edges_refuse_a_garbled_waveform():
    with pytest.raises(MeasureError):
        oscillator.level_edges(np.array([0.0, 1.0, 1.0]), np.array([0.0, 0.7, 0.0]), 0.7)


# PLAN

def test_plan_scales_with_the_period():
    window, stop, step = oscillator.plan(1e-9)
    assert window == pytest.approx(oscillator.START_PERIODS * 1e-9)
    assert stop - window == pytest.approx(oscillator.WINDOW_PERIODS * 1e-9)
    assert step == pytest.approx(oscillator.STEP_MAX)
    window, stop, step = oscillator.plan(0.1e-9)
    assert stop == pytest.approx((oscillator.START_PERIODS + oscillator.WINDOW_PERIODS) * 0.1e-9)
    assert step == pytest.approx(0.1e-9 / oscillator.STEPS_PER_PERIOD)


def test_plan_keeps_to_a_step_cap():
    assert oscillator.plan(1e-9, step_max=3e-12)[2] == pytest.approx(3e-12)
    assert oscillator.plan(0.1e-9, step_max=3e-12)[2] == pytest.approx(0.1e-9 / oscillator.STEPS_PER_PERIOD)


# START

def test_buffers_start_centred_on_the_ring_swing():
    lines = oscillator.start(0.7, trip=0.33)
    assert ".ic v(xosc.p1)=0.4500" in lines
    assert ".ic v(xosc.n1)=0.7000" in lines
    assert ".ic v(xosc.xt1.gate_p)=0.2238" in lines     # 0.33 + 0.85 * (0.450 - 0.575)
    assert ".ic v(xosc.xt1.gate_n)=0.4363" in lines     # 0.33 + 0.85 * (0.700 - 0.575)
    assert ".ic v(xosc.xq1.gate_n)=0.4363" in lines


def test_buffers_start_at_their_operating_point_without_a_trip():
    lines = oscillator.start(0.7)
    assert not any("gate_" in line for line in lines)
    assert ".ic v(xosc.xdiv.last)=0.0000" in lines


# DECK

def test_reference_sources_replace_the_bias_block():
    text = oscillator.deck([], 0.7, 0, -0.25, reference=oscillator.Reference(41.2e-6, 0.339))
    assert "Xbias" not in text and ".ic v(xbias." not in text
    assert "Iring 0 ibring 4.12e-05" in text
    assert "Vbn vbn 0 0.339" in text
    assert "Xbias 0 vcm vbn ibcp ibring vdd 0 bias" in oscillator.deck([], 0.7, 0, -0.25)


def test_common_mode_moves_both_control_lines():
    text = oscillator.deck([], 0.7, 0, 0.1, common_mode=0.05)
    assert "Vcp vcp 0 0.45000" in text
    assert "Vcn vcn 0 0.35000" in text
    text = oscillator.deck([], 0.7, 0, 0.1, common_mode=-0.05, ramp=True)
    assert "Vcp vcp 0 pwl(0 0 2e-08 0.35000)" in text
    assert "Vcn vcn 0 pwl(0 0 2e-08 0.25000)" in text
    assert "Vcp vcp 0 0.40000" in oscillator.deck([], 0.7, 0, 0.1)


def test_ramp_start_needs_no_operating_point():
    text = oscillator.deck([], 0.7, 5, 0.2, stop=30e-9, step=5e-12, ramp=True)
    assert "Vdd vdd 0 pwl(0 0 2e-08 0.70000)" in text
    assert "Vcp vcp 0 pwl(0 0 2e-08 0.45000)" in text
    assert text.count(".ic ") == 2
    assert ".tran 5e-12 3e-08 0 5e-12 uic" in text


def test_missing_operating_point_falls_back_to_a_ramp(tmp_path, monkeypatch):
    decks_written = []

    def fake_run(text, folder, name):
        decks_written.append(text)
        if " uic" not in text:
            (folder / f"{name}.log").write_text("Timestep too small; initial timepoint: trouble with node xbias.vgn\n")
            raise oscillator.decks.SimulationError("no operating point")
        time = np.linspace(0.0, oscillator.RAMP + oscillator.RAMP_SETTLE + 4e-9, 1001)
        (folder / f"{name}.txt").write_text(" time v(x)\n" + "\n".join(f" {value:.6e} 0.0" for value in time))

    monkeypatch.setattr(oscillator.decks, "run", fake_run)
    waves, _, ramped = oscillator._started_run([], tmp_path, 0.7, 19, 0.2, 8, (), 4e-9, 5e-12, 0.33, (), None, False)
    assert ramped
    assert len(decks_written) == 2 and " uic" in decks_written[1]
    assert waves["time"][0] == pytest.approx(0.0, abs=1e-11)
    assert waves["time"][-1] == pytest.approx(4e-9)


# OPERATING POINT AND STEP

def test_gmin_first_skips_the_direct_operating_point():
    assert ".options method=trap rshunt=1e12 noopiter\n" in oscillator.deck([], 0.7, 0, 0.0, gmin_first=True)
    assert ".options method=trap rshunt=1e12\n" in oscillator.deck([], 0.7, 0, 0.0)


def ring_waves(end, period=250e-12, step=1e-12):
    """Waves of a clean ring with fb at an eighth and ckcnt at a quarter of its frequency, up to end."""
    time = np.arange(0.0, end, step)
    phase = time / period - 0.4
    ring = 0.1 * np.sin(2 * np.pi * phase)
    cycle = np.floor(phase)
    fb = np.where((cycle % 8 == 1) & (phase % 1 < 0.5), 0.7, 0.0)
    ckcnt = np.where(cycle % 4 < 2, 0.7, 0.0)
    ck0 = np.where(ring > 0, 0.7, 0.0)
    gate = np.full_like(time, 0.33)
    return {"time": time, "v(ck0)": ck0, "v(fb)": fb, "v(ckcnt)": ckcnt, "v(xosc.p1)": ring, "v(xosc.n1)": -ring,
            "v(xosc.xt1.gate_p)": gate}


def fake_runs(monkeypatch, stopping_step):
    """decks.run stand-in: a deck at stopping_step stops on a too small time step, any other runs to its stop time."""
    decks_written = []

    def fake_run(text, folder, name):
        decks_written.append(text)
        step, stop = (float(value) for value in text.split(".tran ")[1].split()[:2])
        if step == stopping_step:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
            raise oscillator.decks.SimulationError("timestep too small")
        waves = ring_waves(stop * 1.001)
        names = list(waves)
        rows = np.column_stack([waves[key] for key in names])
        (folder / f"{name}.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                           for row in rows))
        (folder / f"{name}.log").write_text("")

    monkeypatch.setattr(oscillator.decks, "run", fake_run)
    return decks_written


def test_step_cut_is_reported_and_a_cap_is_kept(tmp_path, monkeypatch):
    written = fake_runs(monkeypatch, 5e-12)
    point = oscillator.measure_band([], tmp_path, 0.7, 0, 0.25, period=250e-12, trip=0.33, first_edge=0.35e-9)
    assert point.frequency == pytest.approx(4e9, rel=1e-4)
    assert point.divided is True and point.counted is True
    assert point.step_cut == pytest.approx(3e-12)
    assert len(written) == 2 and ".tran 3e-12 " in written[-1]
    point = oscillator.measure_band([], tmp_path, 0.7, 0, 0.25, period=250e-12, trip=0.33, first_edge=0.35e-9,
                                    step_max=3e-12)
    assert point.step_cut is None
    assert len(written) == 3 and ".tran 3e-12 " in written[-1]


def test_clean_start_counts_after_the_ramp_of_a_ramped_run():
    period = 1 / 3.2e9
    plain = oscillator.Oscillation(12, 0.0, 3.2e9, True, True, True, 1.0)
    ramped = oscillator.Oscillation(12, 0.0, 3.2e9, True, True, True, 1.0, ramped=True)
    assert oscillator.clean_from(plain, period) == pytest.approx(oscillator.CLEAN_START_PERIODS * period)
    assert oscillator.clean_from(ramped, period) == pytest.approx(
        oscillator.RAMP + oscillator.RAMP_SETTLE + oscillator.CLEAN_START_PERIODS * period)
