"""Quadrature spacing of the four CMOS outputs, and the oscillator deck that the quad bench runs."""

import numpy as np

from bafra import decks, measure, oscillator

PHASES = ["ck0", "ck90", "ck180", "ck270"]

# Device groups, matched on the hierarchical ngspice name; the first match wins
class Stopped(RuntimeError):
    """A run that finished, in which an output never swung rail to rail or the phases lost their order."""


GROUPS = [
    ("ring_switch", (".xring.xcell", ".nswitch_")),
    ("ring_cross", (".xring.xcell", ".ncross_")),
    ("ring_tail", (".xring.xcell", ".ntail_")),
    ("buffer_first", (".xq", ".nfirst_")),
    ("buffer_latch", (".xq", ".nlatch_")),
    ("buffer_second", (".xq", ".nsecond_")),
]
OTHER = "other"


def spacings(edges, period=None):
    """Mean spacing in degrees from each phase to the next (ck0 to ck90, ..., ck270 to ck0), with the cycle count.

    edges maps each name of PHASES to its rising crossings. A cycle starts at a ck0 edge and
    takes the first edge of each later phase in turn; it counts only when the next ck0 edge
    comes after ck270. The period is the mean ck0 interval unless given.
    """
    trains = []
    for name in PHASES:
        if name not in edges:
            raise measure.MeasureError(f"no edges for {name}")
        trains.append(measure._edges(edges[name], name))
    reference = trains[0]
    if len(reference) < 2:
        raise measure.MeasureError(f"spacing needs at least 2 ck0 edges, got {len(reference)}")
    if period is None:
        period = measure.frequency(reference) ** -1
    if not period > 0:
        raise measure.MeasureError(f"period must be positive, got {period}")

    cycles = []
    for start, stop in zip(reference[:-1], reference[1:]):
        times = [start]
        for train in trains[1:]:
            later = train[train > times[-1]]
            if len(later) == 0:
                break
            times.append(later[0])
        if len(times) < len(PHASES) or times[-1] >= stop:
            continue
        times.append(stop)
        cycles.append(np.diff(times))
    if not cycles:
        raise measure.MeasureError("no whole cycle holds all four phases in order")
    mean = np.mean(cycles, axis=0)
    return 360.0 * mean / period, len(cycles)


def spacing_error(degrees):
    """Largest |spacing - 90| in degrees, sign kept."""
    return measure.worst([value - 90.0 for value in degrees])


def group_of(name):
    for group, parts in GROUPS:
        if all(part in name for part in parts):
            return group
    return OTHER


def groups(names):
    """Group name to the devices in it, every group present even when empty."""
    found = {group: [] for group, _ in GROUPS}
    found[OTHER] = []
    for name in names:
        found[group_of(name)].append(name)
    return found


def deck(includes, vdd, band, dv, settle, stop, step, alters=(), name="quad", n=8):
    """The oscillator bench deck at one band and control voltage, with offsets set by alter lines."""
    text = oscillator.deck(includes, vdd, band, dv, n, stop=stop, step=step)
    lines = text.splitlines()
    run = lines.index("run")
    lines[run:run] = list(alters)
    write = next(index for index, line in enumerate(lines) if line.startswith("wrdata "))
    lines[write] = f"wrdata {name}.txt " + " ".join(f"v({phase})" for phase in PHASES)
    # Only the window after the settle is written, to keep the files short
    lines[lines.index(f".tran {step:.3g} {stop:.4g} 0 {step:.3g}")] = f".tran {step:.3g} {stop:.4g} {settle:.4g} {step:.3g}"
    return "\n".join(lines) + "\n"


def top_lines(vdd):
    """The instance lines of the oscillator deck whose transistors draw offsets."""
    text = oscillator.deck([], vdd, 0, 0.0)
    return [line for line in text.splitlines() if line.lower().startswith(("xosc ", "xbias "))]


# Trap integration sometimes stops with "timestep too small" at a bias node (ibring, xbias.vgn) at one
# step and runs at a finer one, so a run that stops that way is repeated at these fractions of its step.
FINER_STEPS = (1.0, 0.8, 0.64)


def measure_run(includes, folder, vdd, band, dv, settle, stop, step, alters=(), name="quad"):
    """Frequency, the four spacings, the whole cycles behind them and the step that ran."""
    for fraction in FINER_STEPS:
        try:
            decks.run(deck(includes, vdd, band, dv, settle, stop, step * fraction, alters, name), folder, name)
            step *= fraction
            break
        except decks.SimulationError:
            log = (folder / f"{name}.log").read_text(errors="replace").lower()
            if "timestep too small" not in log or fraction == FINER_STEPS[-1]:
                raise
    waves = measure.read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    window = time >= settle
    edges = {}
    for phase in PHASES:
        trace = waves[f"v({phase})"][window]
        if trace.max() - trace.min() < 0.8 * vdd:
            raise Stopped(f"{phase} does not swing rail to rail in {folder / name}.txt")
        edges[phase] = measure.crossings(time[window], trace, vdd / 2, "rise")
    try:
        degrees, cycles = spacings(edges)
    except measure.MeasureError as error:
        raise Stopped(f"{error} in {folder / name}.txt") from error
    return measure.frequency(edges["ck0"]), degrees, cycles, step
