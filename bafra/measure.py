import math
import os

import numpy as np

SPUR_FLOOR_DBC = -200.0


class MeasureError(ValueError):
    pass


# WAVEFORM FILES

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _diagnose(path, names, rows):
    for number, line in rows:
        row = line.split()
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, "
                               f"header has {len(names)}")
        for column, token in enumerate(row):
            if not _is_number(token):
                raise MeasureError(f"{path}: line {number}, column "
                                   f"{names[column]}: '{token}' is not a number")


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), 1)
                 if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0][1].split()
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: header holds no vector names, only numbers "
                           "(was wr_vecnames set?)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    try:
        data = np.loadtxt([line for _, line in lines[1:]], ndmin=2, comments=None)
    except ValueError as error:
        _diagnose(path, names, lines[1:])
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != len(names):
        _diagnose(path, names, lines[1:])
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}: line {lines[row + 1][0]}, column {names[column]}: "
                           f"value {data[row, column]} is not finite")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} samples, value has {len(v)}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise MeasureError(f"time does not increase at sample {index + 1} "
                           f"(t = {t[index + 1]:.6e} s)")
    return t, v


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=np.float64).ravel()
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} hold a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in increasing time order")
    return edges


def worst(values, key=abs):
    """The element of values with the largest key, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=key)


# EDGES AND FREQUENCY

def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _waveform(t, v)

    # A sample exactly on the level counts as above it, so a crossing through it is counted once.
    below = v < level
    rise = below[:-1] & ~below[1:]
    fall = ~below[:-1] & below[1:]
    if edge == "rise":
        index = np.flatnonzero(rise)
    elif edge == "fall":
        index = np.flatnonzero(fall)
    else:
        index = np.flatnonzero(rise | fall)

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of an edge train, in Hz."""
    edges = _edges(edges)
    if len(edges) < 2:
        raise MeasureError(f"frequency needs at least 2 edges, got {len(edges)}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# PHASE DETECTOR VIEW

def _period(ref_edges):
    if len(ref_edges) < 2:
        raise MeasureError("reference needs at least 2 edges for its period")
    return float(np.median(np.diff(ref_edges)))


def phase_offsets(ref_edges, fb_edges):
    """(ref_times, fb - ref) for each reference edge with a feedback edge within half a period."""
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    period = _period(ref_edges)
    if len(fb_edges) == 0:
        return np.empty(0), np.empty(0)

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    before = np.clip(after - 1, 0, len(fb_edges) - 1)
    lag_after = fb_edges[after] - ref_edges
    lag_before = fb_edges[before] - ref_edges
    offsets = np.where(np.abs(lag_before) < np.abs(lag_after), lag_before, lag_after)

    keep = np.abs(offsets) < period / 2
    return ref_edges[keep], offsets[keep]


def _windows(ref_edges):
    # Each reference edge owns the span between the midpoints to its neighbours. Counting
    # in [ref, next ref) instead would read a slip whenever a locked feedback edge with
    # near-zero offset jitters across its reference edge.
    middle = (ref_edges[1:] + ref_edges[:-1]) / 2
    first = ref_edges[0] - (ref_edges[1] - ref_edges[0]) / 2
    last = ref_edges[-1] + (ref_edges[-1] - ref_edges[-2]) / 2
    return np.concatenate(([first], middle)), np.concatenate((middle, [last]))


def _slips(fb_edges, lower, upper):
    count = np.searchsorted(fb_edges, upper, "left") - np.searchsorted(fb_edges, lower, "left")
    return int(np.count_nonzero(count != 1))


def cycle_slips(ref_edges, fb_edges, start, stop):
    """Reference cycles wholly inside [start, stop] holding other than one feedback edge."""
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    if len(ref_edges) < 2:
        raise MeasureError("cycle slips need at least 2 reference edges")
    lower, upper = _windows(ref_edges)
    inside = (lower >= start) & (upper <= stop)
    return _slips(fb_edges, lower[inside], upper[inside])


def _settled(ref_edges, cycles):
    # The last reference edge only closes the window, so a feedback edge still lagging
    # when the run stops is not read as a slip.
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, got {cycles}")
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges for {cycles} cycles, "
                           f"got {len(ref_edges)}")
    lower, upper = _windows(ref_edges)
    chosen = slice(len(ref_edges) - cycles - 1, len(ref_edges) - 1)
    return ref_edges[chosen], lower[chosen], upper[chosen]


def _settled_offsets(ref_edges, fb_edges, cycles):
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    chosen, lower, upper = _settled(ref_edges, cycles)
    times, offsets = phase_offsets(ref_edges, fb_edges)
    keep = np.isin(times, chosen)
    return fb_edges, lower, upper, offsets[keep]


def lock_decision(ref_edges, fb_edges, out_edges, n, fref, cycles=40, window=25e-12, ppm=100.0):
    """Lock verdict over the last `cycles` reference cycles."""
    fb_edges, lower, upper, offsets = _settled_offsets(ref_edges, fb_edges, cycles)
    out_edges = _edges(out_edges, "output edges")
    slips = _slips(fb_edges, lower, upper)

    if len(offsets):
        mean_offset = float(np.mean(offsets))
        worst_deviation = abs(float(worst(offsets - mean_offset)))
    else:
        mean_offset = math.nan
        worst_deviation = math.nan

    # frequency over the same cycles
    span = out_edges[(out_edges >= lower[0]) & (out_edges <= upper[-1])]
    target = n * fref
    if len(span) >= 2:
        measured = frequency(span)
        error_ppm = (measured / target - 1) * 1e6
    else:
        measured = 0.0
        error_ppm = -1e6

    locked = (slips == 0
              and len(offsets) == cycles
              and worst_deviation <= window
              and abs(error_ppm) <= ppm)
    return {
        "locked": bool(locked),
        "mean_offset": mean_offset,
        "worst_deviation": worst_deviation,
        "frequency": measured,
        "frequency_error_ppm": error_ppm,
        "slips": slips,
    }


def static_phase_error(ref_edges, fb_edges, cycles=40):
    """Magnitude of the mean detector offset over the last `cycles` reference cycles, in s."""
    _, _, _, offsets = _settled_offsets(ref_edges, fb_edges, cycles)
    if len(offsets) == 0:
        raise MeasureError(f"no feedback edge within half a period of the last {cycles} "
                           "reference edges")
    return abs(float(np.mean(offsets)))


# SPECTRUM

def spur_dbc(out_edges, fref, start, stop):
    """Reference spur in dBc from the phase modulation of the output edges."""
    edges = _edges(out_edges, "output edges")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 6:
        raise MeasureError(f"spur needs at least 6 output edges in [{start}, {stop}], "
                           f"got {len(edges)}")
    if edges[-1] - edges[0] < 1 / fref:
        raise MeasureError("spur window is shorter than one reference period")

    # Index each edge by its cycle count, so a lost edge does not bend the straight line.
    steps = np.diff(edges)
    period = float(np.median(steps))
    index = np.concatenate(([0.0], np.cumsum(np.round(steps / period))))

    # Fit line and sinusoid together. Taking the line first would fold part of the
    # sinusoid into it whenever the window is not a whole number of reference periods.
    local = edges - edges[0]
    angle = 2 * np.pi * fref * local
    design = np.column_stack((np.ones_like(local), index, np.cos(angle), np.sin(angle)))
    solution, *_ = np.linalg.lstsq(design, local, rcond=None)
    period = solution[1]
    amplitude = math.hypot(solution[2], solution[3])

    beta = 2 * np.pi * amplitude / period
    if beta / 2 <= 10 ** (SPUR_FLOOR_DBC / 20):
        return SPUR_FLOOR_DBC
    return 20 * math.log10(beta / 2)


# SUPPLY

def average_power(t, current, vdd, start, stop):
    """Mean of vdd * current over [start, stop], in W."""
    t, current = _waveform(t, current)
    power = np.broadcast_to(np.asarray(vdd, dtype=np.float64), t.shape) * current
    if not stop > start:
        raise MeasureError(f"power window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"power window [{start}, {stop}] lies outside the data "
                           f"[{t[0]}, {t[-1]}]")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside],
                             [np.interp(stop, t, power)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


# REFERENCE STEP

def reference_step(ref_edges, period, before, after):
    """Mean grid residual of edges after `after` less that of edges before `before`, in s."""
    edges = _edges(ref_edges, "reference edges")
    early = edges[edges < before]
    late = edges[edges > after]
    if len(early) == 0 or len(late) == 0:
        raise MeasureError(f"reference step needs edges before {before} and after {after}")

    # Anchor the grid on the first edge, not on t = 0, so a train sitting near half a
    # period from the grid cannot wrap a residual by a whole period.
    def residual(times):
        return np.mod(times - early[0] + period / 2, period) - period / 2

    return float(np.mean(residual(late)) - np.mean(residual(early)))


# DELAYS

def edge_delays(starts, ends, longest):
    """For each start edge, the time to the first end edge after it; starts with none within longest are skipped."""
    starts = _edges(starts, "start edges")
    ends = _edges(ends, "end edges")
    delays = []
    for start in starts:
        later = ends[ends > start]
        if len(later) and later[0] - start <= longest:
            delays.append(later[0] - start)
    if not delays:
        raise MeasureError("no end edge follows a start edge within the time allowed")
    return np.array(delays)


def divider_delay(t, ring, feedback, vdd, after=0.0):
    """Mean time from the ring's falling differential crossing that clocks the retiming flop to fb's rise.

    The tap buffer passes stage 1 without inversion and the retiming flop takes its data on the clock's
    falling edge, so each fb edge belongs to the last falling crossing of p1 - n1 before it.
    """
    falling = crossings(t, ring, 0.0, "fall")
    rising = crossings(t, feedback, vdd / 2, "rise")
    rising = rising[rising > after]
    if len(falling) < 2:
        raise MeasureError("the ring holds fewer than two falling crossings")
    if len(rising) == 0:
        raise MeasureError("fb never rises in the window")
    period = float(np.median(np.diff(falling)))
    delays = []
    for edge in rising:
        before = falling[falling < edge]
        if len(before) == 0:
            continue
        delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no ring edge precedes an fb edge")
    delays = np.array(delays)
    if np.ptp(delays) > 0.25 * period:
        raise MeasureError(f"the fb delays spread over {np.ptp(delays) * 1e12:.1f} ps, a quarter period or more")
    return float(np.mean(delays))
