import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from bafra import behavioural, decks, model, reach  # noqa: E402
from bafra.model import response  # noqa: E402

VDD = 0.7
PERIOD = 1 / loop.FREF
SETTLED = 8e-12
ICP = 15e-6
TUNING = behavioural.Tuning((3.2e9, 2.0e9, 0.0))
DELAY = 60e-12
PART = loop.Preset(12, 0.0, 2.0e9, 0.3e-9, 0.0, TUNING, (0.35, 0.4), 30e-12, {})
REFERENCE = np.arange(PERIOD / 4, loop.STOP - PERIOD, PERIOD)
EDGES = int(np.count_nonzero(REFERENCE > loop.SETTLE))


# SYNTHETIC SETTLING RUN

def square(edges, high, low):
    """Samples of a clock that rises at each edge and falls half a period later, 1 ps edges."""
    time, value = [0.0], [low]
    for edge in edges:
        time += [edge - 0.5e-12, edge + 0.5e-12, edge + PERIOD / 2 - 0.5e-12, edge + PERIOD / 2 + 0.5e-12]
        value += [low, high, high, low]
    return np.array(time), np.array(value)


def write_run(folder, offsets_after, step=loop.STEP_DELAY, before=SETTLED):
    """settling.txt with the reference delayed by step at SETTLE and the feedback at the given offsets."""
    delayed = REFERENCE > loop.SETTLE
    reference = REFERENCE + np.where(delayed, step, 0.0)
    offsets = np.full(len(reference), before)
    offsets[delayed] = offsets_after
    feedback = reference + offsets

    grid = np.union1d(square(reference, VDD, 0.0)[0], square(feedback, VDD, 0.0)[0])
    grid = np.union1d(grid, square(reference + DELAY, VDD, 0.0)[0])
    grid = np.append(grid, loop.STOP)
    ref = np.interp(grid, *square(reference, VDD, 0.0))
    fb = np.interp(grid, *square(feedback, VDD, 0.0))
    up = np.interp(grid, *square(reference + DELAY, VDD / 2, -VDD / 2))
    columns = {"time": grid, "v(ref)": ref, "refd": ref - VDD / 2, "fbd": fb - VDD / 2, "up": up}
    with open(Path(folder) / "settling.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def model_trace(gain_factor, edges, initial=0.0):
    own = model.Loop(ICP * gain_factor, TUNING.gain(0.0), loop.N, model.Filter.nominal(), delay=DELAY)
    return response.step_response(own, loop.STEP_DELAY, edges, initial_error=initial) + SETTLED


def read(folder):
    return loop.read_run(Path(folder), "settling", loop.STOP)


def compare(folder, delay=DELAY):
    notes = []
    return loop.model_comparison(read(folder), VDD, PART, ICP, (1.0, 1.0), SETTLED, delay, notes.append), notes


# TESTS

def test_step_traces_read_the_step_and_the_offsets(tmp_path):
    trace = model_trace(1.0, EDGES)
    write_run(tmp_path, trace)
    measured, step, initial = loop.step_traces(read(tmp_path), VDD, SETTLED)
    assert step == pytest.approx(50e-12, abs=0.05e-12)
    assert initial == pytest.approx(0.0, abs=0.01e-12)
    assert len(measured) == EDGES
    assert measured[0] == pytest.approx(SETTLED - 50e-12, abs=0.05e-12)
    assert np.allclose(measured, trace[:len(measured)], atol=0.05e-12)


def test_own_model_agrees_and_a_model_with_twice_or_half_the_gain_does_not(tmp_path):
    write_run(tmp_path, model_trace(1.0, EDGES))
    figures, _ = compare(tmp_path)
    assert figures["model_error_pct"] < 1.0

    for factor in (2.0, 0.5):
        write_run(tmp_path, model_trace(factor, EDGES))
        figures, _ = compare(tmp_path)
        assert figures["model_error_pct"] > 20.0


def test_a_later_feedback_is_a_later_offset(tmp_path):
    # The trace the bench reads must carry the feedback's lag with its own sign
    write_run(tmp_path, model_trace(1.0, EDGES) + 5e-12, before=SETTLED + 5e-12)
    measured, _, initial = loop.step_traces(read(tmp_path), VDD, SETTLED)
    assert initial == pytest.approx(5e-12, abs=0.05e-12)
    assert measured[-1] == pytest.approx(SETTLED + 5e-12, abs=0.5e-12)


def test_a_trace_still_moving_at_the_end_gives_no_figure(tmp_path):
    drifting = model_trace(1.0, EDGES) + np.linspace(0.0, 10e-12, EDGES)
    write_run(tmp_path, drifting)
    figures, notes = compare(tmp_path)
    assert figures == {}
    assert any("not made" in note for note in notes)


def test_a_run_that_ends_early_fails(tmp_path):
    write_run(tmp_path, model_trace(1.0, EDGES))
    text = (tmp_path / "settling.txt").read_text().splitlines()
    (tmp_path / "settling.txt").write_text("\n".join(text[:len(text) // 2]) + "\n")
    with pytest.raises(Exception, match="ended"):
        read(tmp_path)


def test_detector_delay_is_read_from_the_reference_to_up(tmp_path):
    write_run(tmp_path, model_trace(1.0, EDGES))
    assert loop.detector_delay(read(tmp_path), VDD) == pytest.approx(DELAY, abs=0.05e-12)


def test_the_comparison_takes_the_delay_it_is_given(tmp_path):
    # A model without the run's delay reads a different response from the same run
    write_run(tmp_path, model_trace(1.0, EDGES))
    own, _ = compare(tmp_path)
    early, _ = compare(tmp_path, delay=0.0)
    late, _ = compare(tmp_path, delay=1e-9)
    assert own["model_error_pct"] < 0.01
    assert early["model_error_pct"] > 0.2
    assert late["model_error_pct"] > 5


def test_reach_phase_errors_move_the_lock_offset_by_the_offset_run():
    ends = {"low": {"works": True, "offset_ps": 10.0}, "high": {"works": True, "offset_ps": 16.0}}
    figures = loop.reach_phase_errors(12e-12, 11e-12, ends)
    assert figures["phase_error_lock_ps"] == pytest.approx(12.0)
    assert figures["phase_error_low_ps"] == pytest.approx(11.0)
    assert figures["phase_error_high_ps"] == pytest.approx(17.0)
    assert figures["phase_error_ps"] == pytest.approx(17.0)

    # A negative offset counts by its size
    assert loop.reach_phase_errors(-12e-12, -11e-12, {"low": {"works": True, "offset_ps": -20.0},
                                                      "high": {"works": True, "offset_ps": -11.0}})[
        "phase_error_ps"] == pytest.approx(21.0)


def test_reach_phase_errors_fail_without_an_end():
    with pytest.raises(decks.SimulationError):
        loop.reach_phase_errors(12e-12, 11e-12, {"low": {"works": True, "offset_ps": 10.0}})
    with pytest.raises(decks.SimulationError):
        loop.reach_phase_errors(12e-12, 11e-12, {"low": {"works": True, "offset_ps": 10.0},
                                                 "high": {"works": False, "offset_ps": float("nan")}})


def test_seed_bandwidths_take_the_local_gain_at_every_point():
    line = reach.Curve(reach.GRID, [3.2e9 + 2e9 * dv for dv in reach.GRID])
    steep = reach.Curve(reach.GRID, [3.2e9 + 4e9 * dv for dv in reach.GRID])
    runs = [{"works": True, "icp_ua": 20.0}, {"works": True, "icp_ua": 24.0}, {"works": False, "icp_ua": 1.0}]
    flat = {8: loop.Reach(12, line, {"lock": 0.0}, 15)}
    both = {8: loop.Reach(12, line, {"lock": 0.0}, 15), 9: loop.Reach(14, steep, {"high": 0.1}, 15)}
    low, _ = loop.seed_bandwidths(runs, flat, (1.0, 1.0), 80e-12)
    wide, _ = loop.seed_bandwidths(runs, both, (1.0, 1.0), 80e-12)
    assert len(low) == 2 and len(wide) == 4
    assert max(wide) > 1.5 * max(low)
    assert min(wide) == pytest.approx(min(low))
