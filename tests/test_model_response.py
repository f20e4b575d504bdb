import math

import numpy as np
import pytest
from scipy import signal

from bafra.model import loop, response, synthesis

BASE = dict(gain=1.152e9, n=8, loop_filter=loop.Filter.nominal())
DELAY = 60e-12
ICP = 18.75e-6
STEP = 50e-12
CYCLES = 160


def trace(scale=1.0, cycles=CYCLES, initial_error=0.0):
    return response.step_response(loop.Loop(icp=ICP * scale, delay=DELAY, **BASE), STEP, cycles, initial_error)


def test_first_edge_sees_the_whole_step():
    errors = trace(initial_error=3e-12)
    assert errors[0] == pytest.approx(3e-12 - STEP)
    assert errors[1] > errors[0]


def test_step_is_taken_back_completely():
    errors = trace(cycles=600)
    assert abs(errors[-1]) < 1e-3 * STEP
    assert np.max(errors) > 0.05 * STEP    # a type-2 loop overshoots


def test_slow_loop_meets_the_continuous_model():
    # Far below the reference rate the sampled model must follow L/(1+L) without any delay term
    fref, icp, gain, n = 400e6, 20e-6, 1e9, 8
    designed = synthesis.synthesize(icp, gain, n, fref, 2e6, 60)
    model = loop.Loop(icp, gain, n, designed, delay=0.0, fref=fref)
    cycles = 8000
    errors = response.step_response(model, 1.0, cycles)

    r, c, c2 = designed.r, designed.c, designed.c2
    pole = r * c * c2 / (c + c2)
    forward = np.array([icp * gain / n * r * c, icp * gain / n])
    rest = np.array([(c + c2) * pole, c + c2, 0.0, 0.0])
    _, continuous = signal.step(signal.TransferFunction(rest, np.polyadd(rest, forward)), T=np.arange(cycles) / fref)
    assert np.sqrt(np.mean((errors + continuous) ** 2)) < 2e-3
    assert np.max(np.abs(errors + continuous)) < 0.02


def test_sampled_gain_meets_continuous_gain_in_a_slow_loop():
    fref, icp, gain, n = 400e6, 20e-6, 1e9, 8
    designed = synthesis.synthesize(icp, gain, n, fref, 2e6, 60)
    model = loop.Loop(icp, gain, n, designed, delay=0.0, fref=fref)
    sampled = model.open_loop([1e5, 2e6])
    np.testing.assert_allclose(np.abs(sampled), np.abs(model.continuous_gain([1e5, 2e6])), rtol=1e-3)
    assert math.degrees(np.angle(sampled[1])) == pytest.approx(-120, abs=0.1)


def test_circuit_delay_costs_sampled_phase():
    # Well inside the loop a late charge costs omega times the delay, and less near the crossover
    quick = loop.Loop(icp=ICP, delay=0.0, **BASE)
    late = loop.Loop(icp=ICP, delay=1e-9, **BASE)
    frequency = [1e5, 1e7]
    lag = np.degrees(np.angle(quick.open_loop(frequency) / late.open_loop(frequency)))
    assert lag[0] == pytest.approx(math.degrees(2 * math.pi * 1e5 * 1e-9), rel=0.01)
    assert 0.5 * 3.6 < lag[1] < 3.6


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_wrong_loop_gain_fails_in_both_orders(scale):
    assert response.model_error_pct(trace(), trace(scale)) > 20
    assert response.model_error_pct(trace(scale), trace()) > 20


def test_ten_percent_loop_gain_passes_and_orders_agree():
    forward = response.model_error_pct(trace(), trace(1.1))
    backward = response.model_error_pct(trace(1.1), trace())
    assert forward < 20 and backward < 20
    assert forward == pytest.approx(backward, abs=1.0)


def test_constant_offset_reads_nothing():
    assert response.model_error_pct(trace(), trace() + 12e-12) < 1
    assert response.model_error_pct(trace() - 12e-12, trace()) < 1


def test_swapped_sign_reads_double():
    assert response.model_error_pct(trace(), -trace()) == pytest.approx(200, rel=0.01)


def test_settling_cycles_of_an_exponential():
    # exp(-k / 10) falls to 5% at k = 10 ln 20 = 29.96, so edge 29 is the last outside
    decay = np.exp(-np.arange(100) / 10)
    assert response.settling_cycles(decay) == 30
    assert response.settling_cycles(-decay) == 30


def test_settling_cycles_finds_a_late_excursion_of_either_sign():
    decay = np.exp(-np.arange(100) / 10)
    for sign in (1, -1):
        late = decay.copy()
        late[60] = sign * 0.08
        assert response.settling_cycles(late) == 61


@pytest.mark.parametrize("length", [20, 40, 50])
def test_truncated_trace_fails(length):
    full = trace()
    assert response.settling_cycles(full - np.mean(full[-32:])) > length
    with pytest.raises(ValueError, match="settles"):
        response.model_error_pct(full[:length], trace(1.05)[:length])


@pytest.mark.parametrize("case", ["nan", "lengths", "short", "flat", "matrix"])
def test_garbled_traces_fail(case):
    measured, predicted = trace(), trace(1.05)
    if case == "nan":
        measured[7] = math.nan
    elif case == "lengths":
        predicted = predicted[:-1]
    elif case == "short":
        measured, predicted = measured[:10], predicted[:10]
    elif case == "flat":
        measured = np.full_like(measured, 4e-12)
    else:
        measured = np.vstack([measured, measured])
    with pytest.raises(ValueError):
        response.model_error_pct(measured, predicted)


@pytest.mark.parametrize("change", [{"cycles": 0}, {"cycles": 2.5}, {"step": math.nan}, {"initial_error": math.inf}])
def test_step_response_rejects_garbled_input(change):
    arguments = {"loop": loop.Loop(icp=ICP, delay=DELAY, **BASE), "step": STEP, "cycles": 100} | change
    with pytest.raises(ValueError):
        response.step_response(**arguments)
