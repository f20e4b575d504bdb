import math

import numpy as np

from bafra.model.loop import Loop

SETTLED_SHARE = 0.2     # last part of a trace that gives its settled mean
BAND = 0.05             # settling band, against the largest excursion
DRIFT = 0.02            # largest drift allowed across the settled part, against the same
MINIMUM_CYCLES = 20


def step_response(loop, step, cycles, initial_error=0.0):
    """Detector offset (feedback less reference, s) at each reference edge after the reference is delayed
    by step (s) from edge 0 on.

    The loop starts at rest with initial_error, which the settling run sets to its pre-step offset less
    its settled mean."""
    if not isinstance(loop, Loop):
        raise TypeError("loop must be a Loop")
    step, initial_error = float(step), float(initial_error)
    if not (math.isfinite(step) and math.isfinite(initial_error)):
        raise ValueError("step and initial_error must be finite")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")

    to_charge, to_edge = loop.transitions()
    state = np.array([0.0, 0.0, -initial_error])
    errors = np.empty(int(cycles))
    for edge in range(int(cycles)):
        errors[edge] = -state[2] - step
        state = to_charge @ state
        state[0] += loop.icp * errors[edge] / loop.loop_filter.c2
        state = to_edge @ state
    return errors


def checked_trace(trace, name):
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 1:
        raise ValueError(f"the {name} must be one-dimensional")
    if len(trace) < MINIMUM_CYCLES:
        raise ValueError(f"the {name} holds {len(trace)} cycles, fewer than {MINIMUM_CYCLES}")
    if not np.all(np.isfinite(trace)):
        raise ValueError(f"the {name} holds a value that is not finite")
    return trace


def settled(trace, name):
    """The trace less the mean of its last part, after checking that it has settled there."""
    start = len(trace) - max(2, round(SETTLED_SHARE * len(trace)))
    tail = trace[start:]
    deviation = trace - np.mean(tail)
    excursion = np.max(np.abs(deviation))
    if excursion == 0:
        raise ValueError(f"the {name} shows no response")

    # A trace cut short while still moving biases its own mean, so the tail must also be flat. A trace
    # cut on the flat top of its overshoot still passes, so the run must outlast the model's settling.
    inside = np.abs(deviation[start:]) <= BAND * excursion
    slope = np.polyfit(np.arange(len(tail)), tail, 1)[0]
    if not np.all(inside) or abs(slope) * len(tail) > DRIFT * excursion:
        raise ValueError(f"the {name} ends before it settles within {BAND:.0%}")
    return deviation


def settling_cycles(trace):
    """Edges from the step until the trace stays within the band of its largest excursion."""
    excursion = np.max(np.abs(trace))
    outside = np.nonzero(np.abs(trace) > BAND * excursion)[0]
    return int(outside[-1]) + 1


def model_error_pct(transistor_trace, model_trace):
    """RMS difference over the RMS of the transistor response, from the step to its 5% settling time.

    Both traces hold one detector offset a reference edge from the step on, and each is taken less
    its own settled mean."""
    measured = checked_trace(transistor_trace, "transistor trace")
    predicted = checked_trace(model_trace, "model trace")
    if len(measured) != len(predicted):
        raise ValueError(f"the traces differ in length ({len(measured)} and {len(predicted)} cycles)")
    measured = settled(measured, "transistor trace")
    predicted = settled(predicted, "model trace")
    window = slice(0, settling_cycles(measured))
    difference = np.sqrt(np.mean((measured[window] - predicted[window]) ** 2))
    return 100 * difference / np.sqrt(np.mean(measured[window] ** 2))
