import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bafra import decks, measure, offset, oscillator
from bafra.measure import MeasureError
from bafra.model import jitter

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7

# Bands rising 6% a band from 1.2 GHz, like the ring at tt
TABLE = {band: 1.2e9 * 1.06 ** band for band in range(32)}


def binary_search(frequencies, target):
    """The search as the logic runs it: highest band below the target, then the next band up if nearer."""
    low, high = 0, len(frequencies) - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequencies[middle] < target:
            low = middle
        else:
            high = middle - 1
    if frequencies[low] >= target:
        return low
    if low + 1 < len(frequencies) and abs(frequencies[low + 1] - target) < abs(frequencies[low] - target):
        return low + 1
    return low


# BAND SEARCH

@pytest.mark.parametrize("target", [1.0e9, 2.4e9, 2.8e9, 3.2e9, 3.6e9, 4.0e9, 1.2e9 * 1.06 ** 12.4,
                                    1.2e9 * 1.06 ** 12.6, 9e9])
def test_search_matches_the_binary_search(target):
    measured = {}
    while (band := bench.rtl_band(measured, target)) is None:
        probe = bench.next_band(measured, target)
        assert probe not in measured
        measured[probe] = TABLE[probe]
    assert band == binary_search([TABLE[band] for band in range(32)], target)
    assert len(measured) <= 6


def test_search_keeps_the_nearer_band():
    frequencies = {10: 3.0e9, 11: 3.3e9}
    assert bench.rtl_band(frequencies, 3.1e9) == 10
    assert bench.rtl_band(frequencies, 3.2e9) == 11


def test_search_waits_for_the_band_above():
    assert bench.rtl_band({10: 3.0e9, 12: 3.6e9}, 3.2e9) is None
    assert bench.rtl_band({}, 3.2e9) is None


def test_search_shares_runs_between_targets():
    measured = {}
    for target in (2.4e9, 2.8e9, 3.2e9, 3.6e9, 4.0e9):
        while bench.rtl_band(measured, target) is None:
            band = bench.next_band(measured, target)
            measured[band] = TABLE[band]
    assert len(measured) <= 15


def test_search_refuses_falling_or_garbled_bands():
    with pytest.raises(MeasureError):
        bench.rtl_band({10: 3.3e9, 11: 3.0e9}, 3.1e9)
    with pytest.raises(MeasureError):
        bench.rtl_band({10: float("nan"), 11: 3.0e9}, 3.1e9)


def test_frequency_estimate_follows_the_bands():
    measured = {8: TABLE[8], 16: TABLE[16]}
    assert bench.frequency_estimate(measured, 12) == pytest.approx(TABLE[12], rel=1e-9)
    assert bench.frequency_estimate({16: TABLE[16]}, 17) == pytest.approx(TABLE[16] * bench.BAND_RATIO)


def test_gain_from_forced_points():
    assert bench.gain(3.0e9, 3.4e9, 0.2) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        bench.gain(3.4e9, 3.0e9, 0.2)
    with pytest.raises(MeasureError):
        bench.gain(float("nan"), 3.0e9, 0.2)


# DELAYS

def ring_and_feedback(delay, period=300e-12, n=8, cycles=40):
    """Ring differential sine and an fb square wave rising delay after every n-th falling crossing."""
    time = np.arange(0, cycles * period, period / 200)
    ring = 0.25 * np.sin(2 * math.pi * time / period)
    falls = (np.arange(cycles) + 0.5) * period
    rises = falls[3::n] + delay
    feedback = np.zeros_like(time)
    for rise in rises:
        feedback = np.where((time >= rise) & (time < rise + n * period / 2), VDD, feedback)
    return time, ring, feedback


def test_divider_delay_from_the_falling_crossing():
    time, ring, feedback = ring_and_feedback(40e-12)
    assert measure.divider_delay(time, ring, feedback, VDD) == pytest.approx(40e-12, abs=1.5e-12)


def test_divider_delay_is_not_read_from_the_rising_crossing():
    time, ring, feedback = ring_and_feedback(40e-12)
    assert measure.divider_delay(time, -ring, feedback, VDD) == pytest.approx(190e-12, abs=1.5e-12)


def test_divider_delay_needs_an_fb_edge():
    time, ring, _ = ring_and_feedback(40e-12)
    with pytest.raises(MeasureError):
        measure.divider_delay(time, ring, np.zeros_like(time), VDD)


def test_a_ratio_without_a_divider_delay_has_none():
    ring = bench.Oscillator([], None, VDD, None, print)
    ring.delays = {(12, -0.2, 8): 40e-12, (12, 0.2, 8): 42e-12, (14, 0.2, 9): 50e-12}
    assert ring.divider_delay(8) == pytest.approx(41e-12)
    assert ring.divider_delay(9) == pytest.approx(50e-12)
    assert ring.divider_delay(10) is None


def test_edge_delays():
    starts = np.array([1e-9, 3.5e-9])
    assert measure.edge_delays(starts, starts + 20e-12, 100e-12) == pytest.approx([20e-12, 20e-12])
    with pytest.raises(MeasureError):
        measure.edge_delays(starts, starts - 20e-12, 100e-12)


def test_high_time():
    time = np.linspace(0, 1e-9, 1001)
    value = np.interp(time, np.array([0, 0.195, 0.205, 0.245, 0.255, 1]) * 1e-9, [-1, -1, 1, 1, -1, -1])
    assert bench.high_time(time, value, 0.0, 1e-9) == pytest.approx(50e-12, abs=0.1e-12)
    assert bench.high_time(time, -value, 0.0, 1e-9) == pytest.approx(950e-12, abs=0.1e-12)


def detector_waves(ref_up, fb_down, width):
    lags = [0.0] * bench.SETTLE_CYCLES + [None] * bench.HELD_CYCLES
    reference, feedback = offset.edge_times(lags)
    time = np.arange(0, len(lags) * offset.PERIOD, 1e-12)

    def pulses(starts, length, high):
        wave = np.zeros_like(time)
        for start in starts:
            wave = np.where((time >= start) & (time < start + length), high, wave)
        return wave

    settled = [edge for edge, lag in zip(reference, lags) if lag is not None]
    up = pulses([edge + ref_up for edge in settled], width, 1.0) + pulses([reference[len(settled)] + ref_up], 1.0, 1.0)
    down = pulses([edge + fb_down for edge in settled], width - (fb_down - ref_up), 1.0)
    waves = {"time": time,
             "v(ref)": pulses(reference, offset.PERIOD / 2, VDD),
             "v(fb)": pulses([edge for edge in feedback if edge is not None], offset.PERIOD / 2, VDD),
             "v(upp)": 0.45 + 0.25 * up, "v(upn)": 0.70 - 0.25 * up,
             "v(dnp)": 0.45 + 0.25 * down, "v(dnn)": 0.70 - 0.25 * down}
    return waves, lags


def test_detector_figures():
    waves, lags = detector_waves(20e-12, 25e-12, 40e-12)
    figures = bench.detector_figures(waves, VDD, lags)
    assert figures["ref_up"] == pytest.approx(20e-12, abs=1.5e-12)
    assert figures["fb_down"] == pytest.approx(25e-12, abs=1.5e-12)
    assert figures["up_width"] == pytest.approx(40e-12, abs=1.5e-12)
    assert figures["held"]["v(upp)"] == pytest.approx(0.7)
    assert figures["held"]["v(dnn)"] == pytest.approx(0.7)


def test_detector_figures_need_up_held():
    waves, lags = detector_waves(20e-12, 25e-12, 40e-12)
    waves["v(upp)"], waves["v(upn)"] = waves["v(upn)"].copy(), waves["v(upp)"].copy()
    with pytest.raises(MeasureError):
        bench.detector_figures(waves, VDD, lags)


# PUMP

def test_code_currents_halve_the_difference():
    rows = [[1, 0.7e-6, -0.6e-6], [30, 19e-6, -18e-6]]
    currents = bench.code_currents(rows, [1, 30])
    assert currents[1] == pytest.approx(0.65e-6)
    assert currents[30] == pytest.approx(18.5e-6)


def test_code_currents_refuse_a_wrong_sign_or_code():
    with pytest.raises(MeasureError):
        bench.code_currents([[1, -0.7e-6, 0.6e-6]], [1])
    with pytest.raises(MeasureError):
        bench.code_currents([[2, 0.7e-6, -0.6e-6]], [1])
    with pytest.raises(MeasureError):
        bench.code_currents([[1, 0.7e-6]], [1])


def test_pump_codes_hold_the_trim_and_the_ends():
    assert bench.pump_codes([30, 29, 30]) == [1, 29, 30, 63]


HELD = {"v(upp)": 0.70, "v(upn)": 0.39, "v(dnp)": 0.39, "v(dnn)": 0.70}
PUMP_CODES = [1, 20, 63]


class PumpRuns:
    """Stands in for decks.run: writes each deck's outputs, or a log and a failure for the calls listed."""

    def __init__(self, failures):
        self.failures, self.calls = failures, []

    def __call__(self, text, folder, name):
        folder = Path(folder)
        self.calls.append((name, text))
        if len(self.calls) - 1 in self.failures:
            (folder / f"{name}.log").write_text(self.failures[len(self.calls) - 1])
            (folder / "pump_codes.txt").write_text("1 6e-07 -6e-07\n20\n")
            raise decks.SimulationError(f"{folder / name}.log: Error")
        (folder / f"{name}.log").write_text(f"{decks.DONE}\n")
        if name == "pump_ramp":
            (folder / "pump_ramp.txt").write_text(" time xpump.md vcb#branch time\n"
                                                  " 5.9e-08 0.42 1e-06 5.9e-08\n 6.0e-08 0.43 1e-06 6.0e-08\n")
        else:
            (folder / "pump_codes.txt").write_text("".join(f"{code} {code * 0.6e-6} {-code * 0.6e-6}\n"
                                                           for code in PUMP_CODES))
            (folder / "pump_noise.txt").write_text("frequency inoise_spectrum\n1e3 2e-11\n1e6 1e-12\n")

    def names(self):
        return [name for name, _ in self.calls]


def pump_run(tmp_path, monkeypatch, failures):
    runs = PumpRuns(failures)
    monkeypatch.setattr(bench.decks, "run", runs)
    notes = []
    currents, _ = bench.pump_run([], tmp_path, VDD, HELD, 20, PUMP_CODES, notes.append)
    return runs, currents, notes


@pytest.mark.parametrize("phrase", oscillator.NO_OPERATING_POINT)
def test_pump_without_an_operating_point_starts_from_a_ramp(tmp_path, monkeypatch, phrase):
    log = f"Note: Starting dynamic gmin stepping\nWarning: {phrase.capitalize()}\nError: stopped\n"
    runs, currents, notes = pump_run(tmp_path, monkeypatch, {0: log})
    assert runs.names() == ["pump", "pump_ramp", "pump_ramped"]
    assert currents[20] == pytest.approx(12e-6)
    assert ".nodeset v(xpump.md)=0.43" in runs.calls[2][1]
    assert "vcb#branch" not in runs.calls[2][1] and "v(time)" not in runs.calls[2][1]
    assert ".nodeset v(xpump.md)" not in runs.calls[0][1]
    assert len(notes) == 1 and phrase in notes[0].lower() and "for code 20 " in notes[0]


@pytest.mark.parametrize("log", ["Error: unknown subckt: xpump upp upn\n", "doAnalyses: TRAN:  Timestep too small\n", ""])
def test_pump_failing_otherwise_is_not_ramped(tmp_path, monkeypatch, log):
    with pytest.raises(decks.SimulationError):
        pump_run(tmp_path, monkeypatch, {0: log})
    assert bench.decks.run.names() == ["pump"]


def test_pump_without_an_operating_point_after_the_ramp_stops(tmp_path, monkeypatch):
    log = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
    with pytest.raises(decks.SimulationError, match="for code 20 even from a supply ramp .Error: Transient op failed"):
        pump_run(tmp_path, monkeypatch, {0: log, 2: log})
    assert bench.decks.run.names() == ["pump", "pump_ramp", "pump_ramped"]


def test_unsolved_names_the_codes_or_the_noise_run(tmp_path):
    assert bench.unsolved(tmp_path) == "the noise run"
    (tmp_path / "pump_codes.txt").write_text("1 6e-07 -6e-07\n15\n16 1e-10 -1e-10\n63\n")
    assert bench.unsolved(tmp_path) == "codes 15, 63"


def test_pump_solved_at_once_takes_no_ramp(tmp_path, monkeypatch):
    runs, currents, notes = pump_run(tmp_path, monkeypatch, {})
    assert runs.names() == ["pump"] and notes == []
    assert currents[1] == pytest.approx(0.6e-6)


def test_ramp_end_keeps_the_last_node_voltages(tmp_path):
    path = tmp_path / "pump_ramp.txt"
    path.write_text(" time vcb xpump.md n.xpump.nsw0#di vdd#branch time\n"
                    " 1e-9 0.10 0.40 0.3 -1e-6 1e-9\n 2e-9 0.14 0.43 0.3 -1e-6 2e-9\n")
    assert bench.ramp_end(path) == {"vcb": 0.14, "xpump.md": 0.43}
    path.write_text(" time vcb\n 1e-9 0.10\n 2e-9\n")
    with pytest.raises(MeasureError):
        bench.ramp_end(path)
    with pytest.raises(MeasureError):
        bench.ramp_end(tmp_path / "missing.txt")


# IMPULSE SENSITIVITY

def kicked_crossings(period, kicks, shifts, count):
    crossings = np.arange(count) * period + 0.3e-12
    for kick, shift in zip(kicks, shifts):
        crossings = np.where(crossings > kick, crossings + shift, crossings)
    return crossings


def test_kick_shifts_and_period():
    period = 300e-12
    kicks = np.array([5.3, 9.55, 13.8]) * period
    shifts = np.array([-0.5e-12, 0.8e-12, 0.2e-12])
    crossings = kicked_crossings(period, kicks, shifts, 20)
    found, fitted = bench.kick_shifts(crossings, kicks, period * 1.02)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)


def test_kick_shifts_need_crossings_after_the_last_kick():
    period = 300e-12
    crossings = np.arange(10) * period
    with pytest.raises(MeasureError):
        bench.kick_shifts(crossings, [8.5 * period], period)


def sine_ring_crossings(period, kicks, step):
    """Rising zero crossings of A sin(theta) when each kick adds step x A to the voltage and the amplitude
    returns at once, and the phase of each kick from the crossing before it."""
    shifts, phases = [], []
    for kick in kicks:
        theta = 2 * math.pi * kick / period + sum(shifts)
        phases.append((theta / (2 * math.pi)) % 1.0)
        shifts.append(math.atan2(math.sin(theta) + step, math.cos(theta)) - math.atan2(math.sin(theta), math.cos(theta)))
    crossings = []
    for cycle in range(1, int(kicks[-1] / period) + 8):
        time = cycle * period
        for _ in range(3):
            time = (cycle - sum(shift for kick, shift in zip(kicks, shifts) if kick < time) / (2 * math.pi)) * period
        crossings.append(time)
    return np.array(crossings), np.array(phases)


def test_impulse_sensitivity_of_a_sine_ring():
    # A charge q into p2 and out of n2 steps p2 - n2 by 2q/C. On a sine of amplitude A with qmax = C A
    # that advances the phase by (2q/C) cos(theta) / A, so the ISF is 2 cos(theta).
    period, capacitance, amplitude = 300e-12, 90e-15, 0.24
    qmax = capacitance * amplitude
    charge = 0.004 * qmax
    kicks, _, _ = bench.kick_schedule(period, charge)
    crossings, phases = sine_ring_crossings(period, kicks, 2 * charge / capacitance / amplitude)
    shifts, fitted = bench.kick_shifts(crossings, kicks, period)
    found = bench.impulse_sensitivity(shifts, fitted, qmax, charge)
    measured = bench.kick_phases(crossings, kicks, fitted)
    assert measured == pytest.approx(phases, abs=0.005)
    assert found == pytest.approx(2 * np.cos(2 * math.pi * phases), abs=0.03)
    assert bench.periodic_mean(measured, found ** 2) == pytest.approx(2.0, rel=0.03)


def test_impulse_sensitivity_refuses_bad_inputs():
    assert bench.impulse_sensitivity([1e-12], 300e-12, 2e-15, 1e-17) == pytest.approx([-2 * math.pi / 300 * 200])
    for arguments in (([np.nan], 300e-12, 2e-15, 1e-17), ([], 300e-12, 2e-15, 1e-17),
                      ([1e-12], 0.0, 2e-15, 1e-17), ([1e-12], 300e-12, 2e-15, -1e-17)):
        with pytest.raises(MeasureError):
            bench.impulse_sensitivity(*arguments)


def test_kick_phases():
    period = 300e-12
    crossings = np.arange(10) * period
    assert bench.kick_phases(crossings, [2.25 * period, 5.75 * period], period) == pytest.approx([0.25, 0.75])


def test_periodic_mean():
    phases = np.arange(20) / 20
    assert bench.periodic_mean(phases, np.sin(2 * math.pi * phases) ** 2) == pytest.approx(0.5)
    assert bench.periodic_mean(phases, 1 + np.cos(2 * math.pi * phases)) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        bench.periodic_mean(np.linspace(0, 0.5, 10), np.ones(10))


def test_node_capacitance_from_the_kick_step():
    period, charge, capacitance = 300e-12, 0.5e-15, 90e-15
    time = np.arange(0, 20 * period, 0.5e-12)
    kicks = np.array([5.3, 11.6]) * period
    difference = 0.25 * np.sin(2 * math.pi * time / period)
    for kick in kicks:
        difference = difference + np.where(time > kick, 2 * charge / capacitance, 0.0)
    assert bench.node_capacitance(time, difference, kicks, charge, period) == pytest.approx(capacitance, rel=1e-3)


# NOISE

def test_white_and_flicker():
    frequency = np.logspace(3, 9, 31)
    psd = 1e-22 + 3e-17 / frequency
    white, flicker = bench.white_and_flicker(frequency, psd)
    assert white == pytest.approx(1e-22, rel=0.01)
    assert flicker == pytest.approx(3e-17, rel=0.01)


def test_white_and_flicker_need_both_ends():
    with pytest.raises(MeasureError):
        bench.white_and_flicker(np.logspace(6, 9, 10), np.ones(10))


def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    frequency, psd = bench.read_spectrum(path)
    assert psd == pytest.approx([4e-24, 1e-24])
    (tmp_path / "bad.txt").write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    with pytest.raises(MeasureError):
        bench.read_spectrum(tmp_path / "bad.txt")


def test_oscillator_ssb_adds_flicker_below_its_corner():
    offset_grid = np.array([1e4, 1e6, 1e8])
    white = bench.oscillator_ssb(offset_grid, 0.5, 0.0, 1e-22, 1e-16, 20e-15)
    both = bench.oscillator_ssb(offset_grid, 0.5, 0.1, 1e-22, 1e-16, 20e-15)
    assert white == pytest.approx(jitter.isf_phase_noise(offset_grid, 0.5, 1e-22, 20e-15, bench.STAGES))
    corner = 1e-16 * 0.1 ** 2 / (1e-22 * 0.5 ** 2)
    assert both[0] / white[0] == pytest.approx(1 + corner / 1e4)


# LOCK

def test_lock_parameters_refuse_a_missing_gain():
    bands = {10: 3.0e9, 11: 3.3e9}
    with pytest.raises(MeasureError):
        bench.lock_parameters(bands, {8: 11}, {}, {30: 18e-6}, ratios=(8,))
    parameters = bench.lock_parameters(bands, {8: 11}, {8: 1.1e9}, {30: 18e-6}, ratios=(8,))
    assert parameters["band"][8] == 11 and parameters["gain"][8] == 1.1e9


# RING NOISE

def test_stage_sum_adds_each_stage_an_eighth_later():
    grid = np.arange(16) / 16
    single = np.zeros(16)
    single[0] = 1.0
    assert bench.stage_sum(grid, single) == pytest.approx([1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        bench.stage_sum(np.arange(10) / 10, np.ones(10))


def test_read_numbers(tmp_path):
    path = tmp_path / "numbers.txt"
    path.write_text("0.26 0.22\n")
    assert bench.read_numbers(path, 2) == pytest.approx([0.26, 0.22])
    with pytest.raises(MeasureError):
        bench.read_numbers(path, 3)
    path.write_text("0.26 nan\n")
    with pytest.raises(MeasureError):
        bench.read_numbers(path, 2)


def line_spectra(switch, cross, difference, points=31):
    frequency = np.logspace(3, 9, points)
    return {name: (frequency, np.full(points, level)) for name, level in
            (("switch", switch), ("cross", cross), ("difference", difference))}


def test_ring_ssb_counts_a_shared_line_once_for_all_stages():
    phases = np.arange(20) / 20
    isf = {"phases": phases, "isf": np.cos(2 * math.pi * phases), "qmax": 20e-15}
    noise_phases = np.arange(16) / 16
    gains = np.column_stack([np.cos(2 * math.pi * noise_phases), np.zeros(16)])
    noise = {"phases": noise_phases, "white": np.full(16, 1e-22), "flicker": np.zeros(16), "gains": gains,
             "spectra": line_spectra(1e-16, 1e-16, 2e-16)}
    offset_grid = np.array([1e6])
    parts, alone, figures = bench.ring_ssb(offset_grid, isf, noise)
    assert figures["isf_rms_effective"] == pytest.approx(math.sqrt(0.5), rel=0.01)
    assert parts["own"] == pytest.approx(jitter.isf_phase_noise(offset_grid, math.sqrt(0.5), 1e-22, 20e-15, 4),
                                         rel=0.02)

    # Each stage adds the mean of cos^2 at its own point of the cycle
    assert figures["switch_line_isf_mean"] == pytest.approx(2.0, rel=0.03)
    assert alone["cross"] == pytest.approx([0.0])
    assert parts["lines"] == pytest.approx(alone["switch"], rel=1e-9)


# Weights 1.5 and 0.5 on lines of equal noise S: (1.5 + 0.5)^2 S correlated, (1.5 - 0.5)^2 S
# anti-correlated and (1.5^2 + 0.5^2) S uncorrelated
@pytest.mark.parametrize("difference, factor", [(1e-30, 4.0), (4e-16, 1.0), (2e-16, 2.5)])
def test_lines_ssb_with_correlated_lines(difference, factor):
    offset_grid = np.array([1e5, 1e6])
    unit = jitter.isf_phase_noise(offset_grid, 1.0, 1e-16, 20e-15, 1)
    switch, cross = np.full(40, 1.5), np.full(40, 0.5)
    found = bench.lines_ssb(offset_grid, switch, cross, line_spectra(1e-16, 1e-16, difference), 20e-15)
    assert found == pytest.approx(factor * unit, rel=1e-6)


def test_lines_ssb_weights_each_phase_with_both_lines():
    offset_grid = np.array([1e6])
    unit = jitter.isf_phase_noise(offset_grid, 1.0, 1e-16, 20e-15, 1)
    grid = np.arange(40) / 40
    wave = np.cos(2 * math.pi * grid)

    # The same wave on both lines: mean (2 cos)^2 = 2 when they move together, nothing when opposed
    together = bench.lines_ssb(offset_grid, wave, wave, line_spectra(1e-16, 1e-16, 1e-30), 20e-15)
    opposed = bench.lines_ssb(offset_grid, wave, wave, line_spectra(1e-16, 1e-16, 4e-16), 20e-15)
    assert together == pytest.approx(2.0 * unit, rel=1e-6)
    assert opposed == pytest.approx([0.0], abs=1e-9 * unit[0])

    # Lines in quadrature over the cycle do not add a cross term, whatever the correlation
    quadrature = bench.lines_ssb(offset_grid, wave, np.sin(2 * math.pi * grid), line_spectra(1e-16, 1e-16, 1e-30),
                                 20e-15)
    assert quadrature == pytest.approx(1.0 * unit, rel=1e-6)


def test_ring_bias_deck_takes_ibring_from_the_bias_block():
    deck = bench.ring_bias_deck([".include cells.spice"], 0.7, 13)
    assert "Xbias 0 vcm vbn ibcp ibring vdd 0 bias" in deck
    assert "Xring_bias vcp vcn vdd 0 vdd vdd 0 ibring " in deck
    assert not any(line.split()[0].lower().startswith("i") for line in deck.splitlines() if line.strip())
    for output in ("v(switch)", "v(cross)", "v(switch, cross)"):
        assert f"noise {output} vcp" in deck


def test_line_correlation_refuses_garbled_spectra():
    assert bench.line_correlation(line_spectra(1e-16, 4e-16, 1e-16)) == pytest.approx(np.ones(31), abs=1e-9)
    assert bench.line_correlation(line_spectra(1e-16, 4e-16, 9e-16)) == pytest.approx(-np.ones(31), abs=1e-9)
    with pytest.raises(MeasureError):
        bench.line_correlation(line_spectra(1e-16, 1e-16, 5e-16))
    spectra = line_spectra(1e-16, 1e-16, 2e-16)
    with pytest.raises(MeasureError):
        bench.line_correlation({name: spectra[name] for name in ("switch", "cross")})
    spectra["cross"] = (spectra["cross"][0], np.full(31, np.nan))
    with pytest.raises(MeasureError):
        bench.line_correlation(spectra)


def test_kick_shifts_with_one_kept_crossing_between_kicks():
    period = 300e-12
    kicks = (np.arange(6) * 3 + 2.4 + np.arange(6) / 6) * period
    shifts = np.array([-0.5, 0.8, 0.2, -1.0, 0.3, 0.6]) * 1e-12
    crossings = kicked_crossings(period, kicks, shifts, 24)
    found, _ = bench.kick_shifts(crossings, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_with_a_kick_on_a_crossing():
    # The bench's own schedule with the first kick 1 ps after a crossing, inside its own pulse. The run
    # holds exactly two crossings more than the fit's unknowns.
    period = 300e-12
    kicks, _, stop = bench.kick_schedule(period, 1e-17)
    shifts = np.linspace(-1.0, 1.0, len(kicks)) * 1e-12
    offset = kicks[0] - 1e-12 - 5 * period
    crossings = kicked_crossings(period, kicks, shifts, int(stop / period)) + offset - 0.3e-12
    crossings = crossings[crossings > 3 * period]
    found, _ = bench.kick_shifts(crossings, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-16)


# RING LOADS

def test_ring_loads_match_the_oscillator():
    netlist = (Path(__file__).resolve().parent.parent / "netlist" / "oscillator.sp").read_text().splitlines()
    wanted = {words[0]: (words[1].replace("vss", "0").split(), words[-1]) for words in
              ([line.split()[0], " ".join(line.split()[1:3]), line.split()[3]] for line in netlist
               if line[:3] in ("Rlq", "Clq", "Rlt", "Clt"))}
    lines = bench.ring_loads(VDD)
    found = {line.split()[0]: (line.split()[1:3], line.split()[3]) for line in lines if line[:3] in ("Rlq", "Clq", "Rlt", "Clt")}
    assert found == wanted
    assert len(found) == 20


def test_ring_loads_keep_the_driving_buffers_only():
    cells = [line.split()[0] for line in bench.ring_loads(VDD) if line.startswith("X")]
    assert cells == ["Xq1", "Xq3", "Xt1"]
