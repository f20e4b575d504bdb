"""Detector and pump runs with seeded mismatch: the offset that gives zero net pump charge, and the pump current."""

import re
from pathlib import Path

import numpy as np

from bafra import commonmode, decks, measure, mismatch
from bafra.oscillator import bias_hint, bits, rail

FREF = 400e6
PERIOD = 1 / FREF
EDGE = 30e-12
SETTLE_CYCLES = 1  # seeds 1, 3, 4 and 10 read the same offset and gain to 0.02 ps and 0.1% with one or two
RAMP_CYCLES = 28  # after a fast supply ramp the pump reference takes up to 60 ns to settle at ss and -40 C
STEPS = (-8e-12, 8e-12)  # feedback lag, one reference cycle each
STEP = 1e-12
MAX_STEP = 5e-12
RAMP = 0.2e-9  # supply ramp where the operating point is not found
FURTHEST = 200e-12  # a zero crossing further out is an extrapolation, not a measurement
WEAKEST = 4e-6      # a pump gain below this is a reset that never fully clears, not a working part

# Blocks under test, as instantiated in every deck here
BLOCKS = ["Xrxref ref refp refn vtail vdd 0 receiver",
          "Xrxfb fb fbp fbn vtail vdd 0 receiver",
          "Xpfd refp refn fbp fbn hold upp upn dnp dnn window vtail vbn vdd 0 pfd",
          "Xpump upp upn dnp dnn vcp vcn vcb {code} vcm ibcp vdd 0 pump",
          "Xbias 0 vcm vbn ibcp ibring vdd 0 bias"]
WIRED = ["hold", "ref", "fb", "refp", "refn", "fbp", "fbn", "upp", "upn", "dnp", "dnn", "window", "vbn", "vcm", "ibcp", "ibring",
         "vcb"]


# The pump's common-mode loop, by device name: the amplifier's input units and mirror, and the charge loop
COMMON_MODE_DEVICES = re.compile(r"^(n(ip|in|rp|rn|pmd|pmo)\d+|npcd|npco|npct[01]|npcm|npcr)$")


class OffsetError(measure.MeasureError):
    pass


# STIMULUS

def edge_times(lags):
    """Reference and feedback rising edges, one reference cycle for each lag; None drops that feedback edge."""
    reference = [cycle * PERIOD + PERIOD / 4 for cycle in range(len(lags))]
    feedback = [None if lag is None else start + lag for start, lag in zip(reference, lags)]
    return reference, feedback


def clock_points(rises, vdd, stop):
    """PWL text of a CMOS clock high for half a period after each rise."""
    points = [(0.0, 0.0)]
    for rise in rises:
        if rise is None:
            continue
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time:.7e} {value:.4g}" for time, value in points)


# One filter half on the common plate that the pump's common-mode amplifier drives
LOAD_HALF = [".subckt load_half line plate",
             "Rzero line zero {12k*rscale}",
             "Czero zero plate {6.5p*cscale}",
             "Cpole line plate {0.26p*cscale}",
             ".ends load_half"]


def bench_lines(includes, vdd, code, lags, stop, ramp=False, plate=None, dv=0.0):
    """Receivers, detector, pump and bias, clocks through 200 ohm, and the pump lines tied together.

    The tie holds the differential line voltage at dv, where a loop locked at dv would sit, and carries
    half the differential pump current, while the common-mode loop sets the lines' level against the
    filter's capacitors as in the loop.
    """
    reference, feedback = edge_times(lags)
    code_nodes = " ".join(rail(bit) for bit in bits(code, 6))
    return [*includes, *LOAD_HALF,
            f"Vdd vdd 0 PWL(0 0 {RAMP:.3g} {vdd})" if ramp else f"Vdd vdd 0 {vdd}",
            f"Vref refsource 0 PWL({clock_points(reference, vdd, stop)})",
            f"Vfb fbsource 0 PWL({clock_points(feedback, vdd, stop)})",
            f"Vhold hold 0 PWL(0 0 {RAMP:.3g} {vdd} 0.5n {vdd} 0.53n 0)" if ramp else f"Vhold hold 0 PWL(0 {vdd} 0.1n {vdd} 0.13n 0)",
            "Rref refsource ref 200",
            "Rfb fbsource fb 200",
            *[line.format(code=code_nodes) for line in BLOCKS],
            f"Vlines vcp vcn {dv:.6g}",
            "Xloadp vcp vcb load_half",
            "Xloadn vcn vcb load_half",
            "Cplate vcb 0 {0.5p*cscale}",
            f"Vring ibring 0 {vdd / 2}",
            "Cwindow window 0 {1f*cscale}",
            *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in enumerate(WIRED)],
            *start_lines(vdd, ramp, plate, dv)]


def start_lines(vdd, ramp, plate=None, dv=0.0):
    """Initial voltages: the lines dv apart about VDD/2, where the common-mode amplifier holds them.

    A run from an operating point starts the capacitors' common plate at plate, the amplifier's balance
    level, and hints the bias core. Left to the operating point, the plate would sit at a rail, since the
    amplifier's gain turns the lines' few millivolts from its balance into a full swing while .ic holds
    them. A run that ramps the supply from 0 V starts the plate and vcm at VDD/2 with the lines, so the
    capacitors start uncharged.
    """
    if not np.isfinite(dv) or abs(dv) >= vdd:
        raise ValueError(f"a line voltage of {dv} V does not fit in a {vdd} V supply")
    middle = f"{vdd / 2:.4f}"
    high, low = f"{vdd / 2 + dv / 2:.4f}", f"{vdd / 2 - dv / 2:.4f}"
    lines = f".ic v(vcp)={high} v(vcn)={low} v(xloadp.zero)={high} v(xloadn.zero)={low}"
    if ramp:
        return [lines + f" v(vcm)={middle} v(vcb)={middle}"]
    if plate is None:
        raise ValueError("a run from an operating point needs the common plate's start")
    return [lines + f" v(vcb)={plate:.5f}", *bias_hint(vdd)]


def device_names(includes):
    """Every transistor of the blocks under test, by hierarchical name."""
    cells = mismatch.subcircuits(mismatch.netlist_files(includes))
    return mismatch.transistors(cells, [line.format(code="a b c d e f") for line in BLOCKS])


def seed_lines(names, seed, matched=()):
    """alter lines for every device, zero included, so one seed never inherits the last one's draw.

    Devices named in matched keep no offset, so a run can leave one part of the circuit matched.
    """
    values = mismatch.offsets(names, seed)
    return [f"alter {name} delvtrand={0.0 if name in matched else value:.6g}" for name, value in values.items()]


def common_mode_loop(names):
    """The pump's common-mode devices: the amplifier on the common plate and the charge loop's pair."""
    return [name for name in names if COMMON_MODE_DEVICES.match(name.split(".")[-1]) and ".xpump." in name]


# MEASUREMENTS

def cycle_charges(time, current, starts):
    """Charge of current over each reference cycle, from a quarter period before each start."""
    time, current = measure._waveform(time, current)
    charges = []
    for start in starts:
        lower, upper = start - PERIOD / 4, start + 3 * PERIOD / 4
        if lower < time[0] or upper > time[-1]:
            raise OffsetError(f"cycle at {start:.4e} s lies outside the run")
        charges.append(measure.average_power(time, current, 1.0, lower, upper) * PERIOD)
    return np.array(charges)


def cycle_offsets(reference_edges, feedback_edges, starts):
    """Detector input offset (feedback less reference) of each cycle, from the edges nearest each start."""
    reference_edges = measure._edges(reference_edges, "reference edges")
    feedback_edges = measure._edges(feedback_edges, "feedback edges")
    offsets = []
    for start in starts:
        near_reference = reference_edges[np.abs(reference_edges - start) < PERIOD / 4]
        near_feedback = feedback_edges[np.abs(feedback_edges - start) < PERIOD / 4]
        if len(near_reference) != 1 or len(near_feedback) != 1:
            raise OffsetError(f"cycle at {start:.4e} s has {len(near_reference)} reference and "
                              f"{len(near_feedback)} feedback edges, not one of each")
        offsets.append(near_feedback[0] - near_reference[0])
    return np.array(offsets)


def zero_charge_offset(offsets, charges):
    """Offset where the straight-line fit of charge against offset crosses zero."""
    offsets = np.asarray(offsets, dtype=np.float64)
    charges = np.asarray(charges, dtype=np.float64)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise OffsetError("offsets and charges must be two lists of the same length")
    if len(offsets) < 2 or np.ptp(offsets) == 0:
        raise OffsetError("a zero crossing needs at least two different offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise OffsetError("an offset or a charge is not finite")
    slope, intercept = np.polyfit(offsets, charges, 1)

    # A later feedback edge must add charge to vcp, or the detector or pump is broken
    if slope <= 0:
        raise OffsetError(f"charge falls as the feedback lags ({slope:.3g} C/s)")
    return -intercept / slope


def seed_figures(waves, vdd, lags):
    """Zero-charge offset at the detector inputs and at the clock pins, and the pump current, from one run.

    The pump current is the slope of each cycle's charge against the lag at the detector inputs, the gain
    that the loop sees.
    """
    time = waves["time"]
    reference, _ = edge_times(lags)
    starts = reference[-len(STEPS):]
    charges = cycle_charges(time, waves["i(vlines)"], starts)
    inputs = cycle_offsets(measure.crossings(time, waves["refd"]), measure.crossings(time, waves["fbd"]), starts)
    pins = cycle_offsets(measure.crossings(time, waves["v(ref)"], vdd / 2),
                         measure.crossings(time, waves["v(fb)"], vdd / 2), starts)
    slope = float(np.polyfit(inputs, charges, 1)[0])
    figures = {"icp_ua": slope * 1e6}

    # A part whose charge does not rise with the lag has no zero crossing; it is kept as a failing seed
    try:
        figures["offset_ps"] = float(zero_charge_offset(inputs, charges)) * 1e12
        figures["pin_offset_ps"] = float(zero_charge_offset(pins, charges)) * 1e12
        figures["works"] = abs(figures["offset_ps"]) <= FURTHEST * 1e12 and slope >= WEAKEST
    except OffsetError:
        if slope > 0:
            raise
        figures |= {"offset_ps": float("nan"), "pin_offset_ps": float("nan"), "works": False}
    return figures


# OFFSET RUN

def schedule(ramp=False):
    """Feedback lag of each reference cycle: settling, then the swept lags."""
    return [0.0] * (RAMP_CYCLES if ramp else SETTLE_CYCLES) + list(STEPS)


def offset_deck(includes, vdd, seeds, code, names, ramp=False, matched=(), plate=None, dv=0.0):
    lags = schedule(ramp)
    stop = len(lags) * PERIOD + PERIOD / 8
    lines = ["* BAFRA offset run: receivers, detector, pump and bias with seeded mismatch",
             *bench_lines(includes, vdd, code, lags, stop, ramp, plate, dv),
             ".options method=trap",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for seed in seeds:
        lines += seed_lines(names, seed, matched)
        lines += [f"tran {STEP:.3g} {stop:.5g} 0 {MAX_STEP:.3g}" + (" uic" if ramp else ""),
                  "let refd = v(refp) - v(refn)",
                  "let fbd = v(fbp) - v(fbn)",
                  f"wrdata offset_{seed}.txt v(ref) v(fb) refd fbd i(vlines)",
                  "destroy all"]
    lines += [f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", lags


def offset_run(includes, folder, vdd, seeds, code=30, ramp=False, matched=(), dv=0.0):
    """For each seed: the zero-charge detector input offset (feedback less reference) and the pump current.

    Returns a list of dict(seed, offset_ps, icp_ua, pin_offset_ps, works) in the order of seeds.
    The offset is read at the receiver outputs, where the loop bench reads its phase error, and
    pin_offset_ps at the receiver inputs. A seed whose pump charge does not rise with the feedback lag
    has works False and NaN offsets. A seed whose zero crossing lies beyond FURTHEST, or whose pump gain is
    below WEAKEST, has works False too. ramp starts every run from a supply ramp instead of an operating
    point. Seeds whose run from the operating point stops are run again from a supply ramp. Devices named
    in matched draw no offset. dv holds the lines that far apart (vcp above vcn), so the offset is the static
    offset of a loop locked there. Raises decks.SimulationError or OffsetError on a failed run.
    """
    seeds = list(seeds)
    names = device_names(includes)
    plate = None if ramp else commonmode.balance_level(includes, folder, vdd, dv)
    text, lags = offset_deck(includes, vdd, seeds, code, names, ramp, matched, plate, dv)
    try:
        decks.run(text, folder, "offset")
        return collect(folder, vdd, seeds, lags)
    except decks.SimulationError:
        if ramp:
            raise

    # Seeds that stopped, again from a supply ramp
    finished = [seed for seed in seeds if complete(folder, seed, lags)]
    stopped = [seed for seed in seeds if seed not in finished]
    text, ramped = offset_deck(includes, vdd, stopped, code, names, ramp=True, matched=matched, dv=dv)
    decks.run(text, folder, "offset_ramp")
    results = collect(folder, vdd, finished, lags) + collect(folder, vdd, stopped, ramped)
    return sorted(results, key=lambda result: seeds.index(result["seed"]))


def complete(folder, seed, lags):
    """True when the seed's waveform file reaches the end of its run."""
    path = Path(folder) / f"offset_{seed}.txt"
    if not path.exists():
        return False
    try:
        time = measure.read_wrdata(path)["time"]
    except measure.MeasureError:
        return False
    return bool(time[-1] >= len(lags) * PERIOD)


def collect(folder, vdd, seeds, lags):
    """Figures of every seed from its waveform file in folder."""
    results = []
    for seed in seeds:
        waves = measure.read_wrdata(Path(folder) / f"offset_{seed}.txt")
        for name in ("time", "v(ref)", "v(fb)", "refd", "fbd", "i(vlines)"):
            if name not in waves:
                raise OffsetError(f"offset_{seed}.txt holds no {name}")
        results.append({"seed": seed, **seed_figures(waves, vdd, lags)})
    return results


def worst_seed(results):
    """The first failing seed, or else the seed whose zero-charge offset is largest in magnitude."""
    if not results:
        raise OffsetError("no seeds to pick the worst from")
    failing = [result for result in results if not result.get("works", True)]
    if failing:
        return failing[0]
    return max(results, key=lambda result: abs(result["offset_ps"]))


def summary(results):
    """Worst, mean and sigma of the working seeds' offsets and pump currents, and the count of failing seeds."""
    working = [result for result in results if result.get("works", True)]
    offsets = np.array([result["offset_ps"] for result in working])
    currents = np.array([result["icp_ua"] for result in working])
    if len(working) < 2:
        raise OffsetError("a spread needs at least two working seeds")
    worst = worst_seed(working)
    return {"seeds_failing": len(results) - len(working),
            "offset_worst_ps": worst["offset_ps"], "offset_worst_seed": worst["seed"],
            "offset_mean_ps": float(np.mean(offsets)), "offset_sigma_ps": float(np.std(offsets, ddof=1)),
            "icp_mean_ua": float(np.mean(currents)),
            "icp_sigma_pct": float(100 * np.std(currents, ddof=1) / np.mean(currents))}
