"""Quadrature spacing of the four CMOS outputs, and the oscillator deck that the quad bench runs."""

from dataclasses import dataclass
from pathlib import Path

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


def input_load(time, voltage, current, period):
    """Capacitance (F) and conductance (S) of an input at the fundamental, over the whole periods at the end.

    current flows into the input. The capacitance is the part of the fundamental current in quadrature
    with the fundamental voltage, so it is the capacitor to ground that draws the same charge each cycle.
    """
    time, voltage, current = (np.asarray(values, dtype=float) for values in (time, voltage, current))
    if not (len(time) == len(voltage) == len(current)) or len(time) < 2:
        raise measure.MeasureError("time, voltage and current must be equal arrays of at least 2 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current)) and np.all(np.diff(time) > 0)):
        raise measure.MeasureError("the waveform holds a non-finite value or a time that does not increase")
    if not period > 0:
        raise measure.MeasureError(f"period must be positive, got {period}")
    cycles = int((time[-1] - time[0]) / period)
    if cycles < 1:
        raise measure.MeasureError("the waveform holds no whole period")
    start = time[-1] - cycles * period
    grid = np.linspace(start, time[-1], 64 * cycles, endpoint=False)
    phasor = np.exp(-2j * np.pi * grid / period)
    volts = np.mean(np.interp(grid, time, voltage) * phasor)
    amps = np.mean(np.interp(grid, time, current) * phasor)
    if abs(volts) < 1e-6 * np.ptp(voltage) or abs(volts) < 1e-9:
        raise measure.MeasureError("the voltage has no fundamental")
    admittance = amps / volts
    return float(admittance.imag * period / (2 * np.pi)), float(admittance.real)


# REFERENCE

@dataclass
class Reference:
    ibring: float  # A, from the bias block into the ring bias
    vbn: float     # V
    trip: float    # V, self-bias point of a quadrature buffer's input inverters


def reference_deck(includes, vdd, band, dv):
    """Operating point of the bias block into the ring's own bias cell, and of one quadrature buffer."""
    vcm = vdd / 2
    band_nodes = " ".join(oscillator.rail(bit) for bit in oscillator.bits(band, 5))
    hint = oscillator.bias_hint(vdd)[0].replace(".ic", ".nodeset")
    return "\n".join(["* BAFRA bias block into the ring bias", *includes,
                      f"Vdd vdd 0 {vdd}",
                      f"Vcp vcp 0 {vcm + dv / 2:.5f}",
                      f"Vcn vcn 0 {vcm - dv / 2:.5f}",
                      "Xbias 0 vcm vbn ibcp ibias vdd 0 bias",
                      "Rpump ibcp 0 30k",
                      "Vsense ibias ibring 0",
                      f"Xringbias vcp vcn {band_nodes} ibring switch cross n0 n1 n2 n3 n4 vdd 0 ring_bias",
                      "Xbuffer vcp vcn outp outn vbn vdd 0 quadbuf",
                      "Cloadp outp 0 {10f*cscale}",
                      "Cloadn outn 0 {10f*cscale}",
                      hint,
                      ".control", "op",
                      "echo ibring_a $&i(vsense)", "echo vbn_v $&v(vbn)", "echo trip_v $&v(xbuffer.gate_p)",
                      f"echo {decks.DONE}", ".endc", ".end"]) + "\n"


def reference(includes, folder, vdd, band, dv):
    """The bias block's ibring (A) and vbn (V) at this corner, and the buffers' trip point (V), all matched."""
    decks.run(reference_deck(includes, vdd, band, dv), folder, "reference")
    found = {}
    for line in (Path(folder) / "reference.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("ibring_a", "vbn_v", "trip_v"):
            found[words[0]] = float(words[1])
    if len(found) != 3:
        raise decks.SimulationError(f"{folder}/reference.log lacks the bias currents")
    return Reference(found["ibring_a"], found["vbn_v"], found["trip_v"])


# OSCILLATOR DECK

def top_lines(vdd):
    """The instance line of the deck whose transistors draw offsets."""
    return ["Xosc vcp vcn 0 0 0 0 0 0 0 0 0 ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd 0 oscillator"]


def deck(includes, vdd, band, dv, bias, control, nodeset=(), n=8):
    """The oscillator with bench sources for ibring and vbn, and the given .control lines."""
    vcm = vdd / 2
    band_nodes = " ".join(oscillator.rail(bit) for bit in oscillator.bits(band, 5))
    divide_nodes = " ".join(oscillator.rail(bit) for bit in oscillator.bits(n, 4))
    return "\n".join(["* BAFRA oscillator with the ring reference from a bench source", *includes,
                      f"Vdd vdd 0 {vdd}",
                      f"Vcp vcp 0 {vcm + dv / 2:.5f}",
                      f"Vcn vcn 0 {vcm - dv / 2:.5f}",
                      f"Iring vdd ibring {bias.ibring:.6g}",
                      f"Vbn vbn 0 {bias.vbn:.5f}",
                      f"Xosc vcp vcn {band_nodes} {divide_nodes} ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd 0 oscillator",
                      *[f"Cload{index} {phase} 0 {{10f*cscale}}" for index, phase in enumerate(PHASES)],
                      "Ccount ckcnt 0 {2f*cscale}",
                      *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
                        enumerate(PHASES + ["ckcnt", "fb", "ibring"])],
                      *oscillator.start(vdd, outputs=("fb", "ckcnt"), trip=bias.trip),
                      *nodeset,
                      ".options method=trap rshunt=1e12",
                      ".control", "set wr_singlescale", "set wr_vecnames", *control,
                      f"echo {decks.DONE}", ".endc", ".end"]) + "\n"


def operating_point(includes, folder, vdd, band, dv, bias):
    """.nodeset lines from the matched start of this band, so later runs find their operating point
    in a few iterations instead of a gmin search (about 3.5 CPU seconds a run). The answer is the same."""
    folder = Path(folder)
    decks.run(deck(includes, vdd, band, dv, bias, ["tran 1p 1p", "wrdata start.txt all"]), folder, "start")
    names, *rows = (folder / "start.txt").read_text().splitlines()
    pairs = [f"v({name})={float(value):.6g}" for name, value in zip(names.split(), rows[0].split())
             if name not in ("time", "first") and "#" not in name]
    return [".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]


# RUNS

# Trap integration sometimes stops with "timestep too small" at one step and runs at a finer one,
# so a run that stops that way is repeated at these fractions of its step.
FINER_STEPS = (1.0, 0.8, 0.64)


class Unfinished(RuntimeError):
    """A run whose waveform does not reach its stop time."""


def session(includes, folder, vdd, band, dv, bias, runs, name, nodeset=()):
    """Every run in one ngspice session, each as alter lines, then a transient, then destroy all.

    runs holds (run name, alter lines, settle, stop, step). The alter lines of a run must set every
    device, since an alter holds for the rest of the session. Returns run name to (result, step),
    where result is (frequency, spacings, cycles) or the Stopped or SimulationError of that run.
    A run left unfinished is repeated at the next finer step in a new session.
    """
    folder = Path(folder)
    results = {}
    pending = [(run, 0) for run in runs]
    deck_name = name
    for attempt in range(1, len(FINER_STEPS) + 1):
        if not pending:
            break
        control = []
        for (run_name, alters, settle, stop, step), level in pending:
            (folder / f"{run_name}.txt").unlink(missing_ok=True)
            step *= FINER_STEPS[level]
            control += [*alters, f"tran {step:.4g} {stop:.5g} {settle:.5g} {step:.4g}",
                        f"wrdata {run_name}.txt " + " ".join(f"v({phase})" for phase in PHASES), "destroy all"]
        try:
            decks.run(deck(includes, vdd, band, dv, bias, control, nodeset), folder, deck_name)
        except decks.SimulationError:
            if "timestep too small" not in (folder / f"{deck_name}.log").read_text(errors="replace").lower():
                raise
        unfinished = []
        for (run_name, alters, settle, stop, step), level in pending:
            used = step * FINER_STEPS[level]
            try:
                results[run_name] = (read_run(folder / f"{run_name}.txt", vdd, settle, stop), used)
            except Unfinished as error:
                results[run_name] = (decks.SimulationError(str(error)), used)
                unfinished.append(((run_name, alters, settle, stop, step), level))
            except Stopped as error:
                results[run_name] = (error, used)
        # ngspice goes on to the next transient after a stall, so every unfinished run stalled itself
        pending = [(run, level + 1) for run, level in unfinished if level + 1 < len(FINER_STEPS)]
        deck_name = f"{name}_again{attempt}"
    return results


def read_run(path, vdd, settle, stop):
    """Frequency, the four spacings and the whole cycles behind them, from one run's waveform file."""
    if not path.exists():
        raise Unfinished(f"{path} was not written")
    waves = measure.read_wrdata(path)
    time = waves["time"]
    if len(time) < 2 or time[-1] < 0.999 * stop:
        raise Unfinished(f"{path} ends before {stop:.4g} s")
    window = time >= settle
    edges = {}
    for phase in PHASES:
        trace = waves[f"v({phase})"][window]
        if trace.max() - trace.min() < 0.8 * vdd:
            raise Stopped(f"{phase} does not swing rail to rail in {path}")
        edges[phase] = measure.crossings(time[window], trace, vdd / 2, "rise")
    try:
        degrees, cycles = spacings(edges)
    except measure.MeasureError as error:
        raise Stopped(f"{error} in {path}") from error
    return measure.frequency(edges["ck0"]), degrees, cycles
