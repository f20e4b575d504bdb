"""The detector's window flag: trip points from a sweep of the feedback lag, and the delay of its changes."""

import numpy as np

from bafra import measure, offset

LAGS = np.arange(6e-12, 60.1e-12, 2e-12)   # feedback lag, one reference cycle each
HIGH = 0.5                                # window reads set above this share of VDD
COARSE_STRIDE = 4                         # a first sweep takes every fourth lag


class WindowError(measure.MeasureError):
    pass


# SWEEPS

def sweep(late, early=None, last=True):
    """Lag of each cycle: the feedback late by each of late, one cycle at zero, early by each of early
    (late where not given), and, with last, one more cycle at zero."""
    early = late if early is None else early
    return [float(lag) for lag in late] + [0.0] + [-float(lag) for lag in early] + [0.0] * last


def coarse_lags(lags=LAGS, stride=COARSE_STRIDE):
    """Every stride-th lag, ending on the largest, so a trip point anywhere in the sweep falls between two."""
    return [float(lag) for lag in lags[::-1][::stride][::-1]]


def fine_lags(probes, flags, lags=LAGS):
    """The lags left between the last clear probe and the first set one; none where no probe is set."""
    probes = np.asarray(probes, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if probes.shape != flags.shape or probes.ndim != 1:
        raise WindowError("probes and flags must be two lists of the same length")
    order = np.argsort(probes)
    probes, flags = probes[order], flags[order]
    if not flags.any():
        return []
    first = int(np.argmax(flags))
    below = probes[first - 1] if first else -np.inf
    return [float(lag) for lag in lags if below + 1e-15 < lag < probes[first] - 1e-15]


# MEASUREMENTS

def trip_point(lags, flags):
    """Midpoint between the largest lag that leaves the flag clear below the first that sets it."""
    lags = np.asarray(lags, dtype=np.float64)
    flags = np.asarray(flags, dtype=bool)
    order = np.argsort(lags)
    lags, flags = lags[order], flags[order]
    if not flags.any():
        raise WindowError(f"the window never set up to {lags[-1] * 1e12:.1f} ps")
    first = int(np.argmax(flags))
    if first == 0:
        raise WindowError(f"the window was already set at {lags[0] * 1e12:.1f} ps")
    return (lags[first - 1] + lags[first]) / 2


def levels(waves, vdd, lags, cycles):
    """Window level of each listed cycle, read half a period after its reference edge.

    The flag is set at the reset of its own cycle, so by then it has settled for that cycle's lag.
    """
    time = waves["time"]
    reference, _ = offset.edge_times(lags)
    if time[-1] < max(reference[index] for index in cycles) + offset.PERIOD / 2:
        raise WindowError(f"the run ended at {time[-1] * 1e9:.2f} ns, before the last window reading")
    window = np.array([np.interp(reference[index] + offset.PERIOD / 2, time, waves["v(window)"]) for index in cycles])
    return window > HIGH * vdd


def cycle_flags(waves, vdd, lags, cycles):
    """Detector input offset (feedback less reference, at the receiver outputs) and window level of each
    listed cycle."""
    time = waves["time"]
    reference, _ = offset.edge_times(lags)
    inputs = offset.cycle_offsets(measure.crossings(time, waves["refd"]), measure.crossings(time, waves["fbd"]),
                                  [reference[index] for index in cycles])
    return inputs, levels(waves, vdd, lags, cycles)


def change_delays(waves, vdd, lags, cycles):
    """For each listed cycle whose window level differs from the cycle before, the time from its
    reference edge at the pin (ref through VDD/2) to the window's crossing of VDD/2."""
    time = waves["time"]
    reference, _ = offset.edge_times(lags)
    edges = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise")
    changes = measure.crossings(time, waves["v(window)"], HIGH * vdd, "both")
    delays = {}
    for index in cycles:
        if index < 1:
            raise WindowError("the first cycle has no cycle before it")
        before, now = levels(waves, vdd, lags, [index - 1, index])
        if before == now:
            continue
        edge = edges[np.abs(edges - reference[index]) < offset.PERIOD / 4]
        if len(edge) != 1:
            raise WindowError(f"cycle {index} has {len(edge)} reference edges, not one")
        inside = changes[(changes > edge[0]) & (changes < reference[index] + offset.PERIOD / 2)]
        if len(inside) == 0:
            raise WindowError(f"the window changes level in cycle {index} but crosses no threshold there")
        delays[index] = float(inside[0] - edge[0])
    return delays
