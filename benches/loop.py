#!/usr/bin/env python3
"""Loop bench: the offset run, the worst seed's preset, the settling run with a fitted behavioural oscillator
and ten reference cycles of the whole transistor loop, all at N = 8 with that seed's mismatch, and that seed's
ring and offset over the lock voltages that the calibration admits at N = 6, 8 and 10."""

import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import behavioural, commonmode, decks, measure, mismatch, model, offset, oscillator, reach, trim  # noqa: E402
from bafra.model import response  # noqa: E402

N = 8
FREF = 400e6
TARGET = N * FREF
SETTLE = 100e-9             # the start transient is within 1 ps of the settled end by then
STOP = 650e-9               # the lines' mean has left the step's common-mode tail 350 ns after it
STEP_DELAY = 50e-12
STEP = 5e-12                # steps of 7 ps or more into a receiver edge stop ngspice, even without the ring
FIRST_FEEDBACK = 1e-9
START_CYCLES = 2.5          # the run that measures the first cycle's offset
TRANSISTOR_CYCLES = 10
LAG = 40e-12                # feedback late against lock at the start of the transistor run
FALLING = 5                 # last cycles over which the phase error must fall
HOLD = 0.1e-9               # the detector is held at the start, as the sequencer releases it, so its latches start cleared
LOCK_CYCLES = 40
RESIDUE_SPAN = 50e-9
FORCE_DV = 0.2
SEEDS = range(1, 21)
SEED_RATIOS = (6, 8, 10)     # the ends of the range and the offset run's own N; 7 and 9 would cost about 150 CPU s more
REACH_WORKERS = 2
ENDS = ("low", "high")      # measured where they fall; the calibrated point is read off the spline
OFFSET_WORKERS = 2          # seed halves
PROGRESS_EVERY = 50e-9
CM_SPAN = 200e-9            # settled end, from 350 ns after the step, over which the lines' drift is read
PROBE_BANDS = (8, 24)
OFFSET_CODE = 30
TOP = "Xbafra ref {bands} {codes} {divide} 0 0 0 hold 0 ck0 ck90 ck180 ck270 ckcnt window vdd 0 bafra"


@dataclass
class Preset:
    band: int
    dv: float
    gain: float
    fb_edge: float
    trip: float
    tuning: behavioural.Tuning
    common_mode: tuple          # the lines' mean and the common plate at the start, in V
    divider_delay: float        # ring edge to fb at the lock voltage, s
    points: dict                # the forced runs, by band and dV


def worker_folders(folder, count):
    """Folders of their own for oscillator runs made at once, since a run writes fixed file names."""
    places = [folder / f"worker{index}" for index in range(count)]
    for place in places:
        place.mkdir(parents=True, exist_ok=True)
    return places


class Bands:
    """The worst part's bands at dV = 0, kept once measured for every later search."""

    def __init__(self, includes, vdd, log, stand_ins, alters):
        self.includes, self.vdd, self.log, self.stand_ins, self.alters = includes, vdd, log, stand_ins, alters
        self.results = {}
        self.lock = threading.Lock()

    def at(self, band, place, period=None, trip=None):
        with self.lock:
            if band in self.results:
                return self.results[band]
        point = oscillator.measure_band(self.includes, place, self.vdd, band, 0.0, N, self.stand_ins, period=period,
                                        trip=trip, alters=self.alters)
        if not point.oscillates:
            raise decks.SimulationError(f"band {band} does not oscillate at dV = 0")
        self.log(f"band {band}: {point.frequency / 1e9:.4f} GHz at dV = 0")
        with self.lock:
            return self.results.setdefault(band, point)

    def estimate(self, band):
        """Period of band from a straight line through the two nearest measured bands."""
        with self.lock:
            known = sorted(self.results.items())
        nearest = sorted(known, key=lambda item: abs(item[0] - band))[:2]
        (first, low), (second, high) = sorted(nearest)
        slope = (high.frequency - low.frequency) / (second - first)
        return 1.0 / (low.frequency + slope * (band - first))

    def search(self, target, place):
        """The band whose frequency at dV = 0 lies nearest target, from the bands known and a walk."""
        with self.lock:
            known = sorted(self.results.items())
        trip = known[0][1].trip
        below = [band for band, point in known if point.frequency < target]
        above = [band for band, point in known if point.frequency >= target]
        if below and above and above[0] == below[-1] + 1:
            band = below[-1]
        else:
            low, high = known[0], known[-1]
            slope = (high[1].frequency - low[1].frequency) / (high[0] - low[0])
            if slope <= 0:
                raise decks.SimulationError(f"bands {low[0]} and {high[0]} do not rise in frequency")
            band = int(np.clip(round(low[0] + (target - low[1].frequency) / slope), 0, oscillator.BANDS - 1))
        step = 1 if self.at(band, place, self.estimate(band), trip).frequency < target else -1
        while 0 <= band + step < oscillator.BANDS:
            neighbour = self.at(band + step, place, self.estimate(band + step), trip)
            if (neighbour.frequency - target) * step >= 0:
                if abs(neighbour.frequency - target) < abs(self.results[band].frequency - target):
                    band += step
                break
            band += step
        return band


def search_band(bands, folder):
    """The band whose frequency at dV = 0 lies nearest the target, found from a straight line through
    two probe bands and a walk to the bands either side of the target."""
    places = worker_folders(folder, 2)
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda band, place: bands.at(band, place), PROBE_BANDS, places))
    band = bands.search(TARGET, places[0])
    return band, bands.results[band]


def preset(includes, folder, vdd, log, stand_ins, alters, bands):
    """Band, tuning, lock voltage and divider phase of this part, measured with its own mismatch."""
    band, middle = search_band(bands, folder)
    period = 1.0 / middle.frequency

    def forced(dv, place):
        return oscillator.measure_band(includes, place, vdd, band, dv, N, stand_ins, period=period,
                                       trip=middle.trip, alters=alters)

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(forced, (-FORCE_DV, FORCE_DV), worker_folders(folder, 2))
    for point in (low, middle, high):
        if not point.oscillates:
            raise decks.SimulationError(f"band {band} does not oscillate at dV = {point.dv:+.2f} V")
    gain = (high.frequency - low.frequency) / (2 * FORCE_DV)
    if gain <= 0:
        raise decks.SimulationError(f"band {band} has a gain of {gain:.3g} Hz/V")
    tuning = behavioural.Tuning.through([-FORCE_DV, 0.0, FORCE_DV],
                                        [low.frequency, middle.frequency, high.frequency])

    # Lock voltage from the same fit that the settling run's oscillator follows
    dv = tuning.voltage(TARGET)

    # The divider's first edge from the same start as the transistor run, at the lock voltage
    place = worker_folders(folder, 1)[0]
    locked = oscillator.measure_band(includes, place, vdd, band, dv, N, stand_ins, period=1 / TARGET,
                                     trip=middle.trip, alters=alters)
    if locked.feedback is None or len(locked.feedback) == 0:
        raise decks.SimulationError(f"no divider edge at band {band} and dV = {dv:+.4f} V")
    waves = measure.read_wrdata(place / "oscillator.txt")
    divider = measure.divider_delay(waves["time"], waves["v(xosc.p1)"] - waves["v(xosc.n1)"], waves["v(fb)"], vdd,
                                    oscillator.clean_from(locked, 1 / TARGET))

    # The lines start about vcm, where the common-mode amplifier holds them, and the plate at its balance
    common_mode = (vdd / 2, commonmode.balance_level(includes, place, vdd, dv))
    log(f"preset: band {band}, gain {gain / 1e9:.3f} GHz/V, dV {dv:+.4f} V, first fb edge "
        f"{locked.feedback[0] * 1e12:.1f} ps, divider delay {divider * 1e12:.1f} ps, plate {common_mode[1]:.4f} V, "
        f"f(dV) coefficients {tuning.coefficients}")
    return Preset(band, dv, gain, float(locked.feedback[0]), middle.trip, tuning, common_mode, divider,
                  {(band, -FORCE_DV): low, (band, FORCE_DV): high})


def reference_start(fb_edge, offset):
    """First reference edge for a detector offset (feedback less reference) at the feedback edge given."""
    period = 1 / FREF
    return period / 4 + (fb_edge - offset - period / 4) % period


def loop_deck(name, title, includes, vdd, part, code, reference, stop, max_step, start, alters, vectors):
    """The whole loop deck; the lines start at the part's lock voltage about vcm, and the common plate at
    the common-mode amplifier's balance level, where the charge loop holds it in lock."""
    pauses, resumes = decks.progress_marks(stop, PROGRESS_EVERY)
    mean, plate = part.common_mode
    line_p, line_n = mean + part.dv / 2, mean - part.dv / 2
    rails = oscillator.rail
    top = TOP.format(bands=" ".join(rails(bit) for bit in oscillator.bits(part.band, 5)),
                     codes=" ".join(rails(bit) for bit in oscillator.bits(code, 6)),
                     divide=" ".join(rails(bit) for bit in oscillator.bits(N, 4)))
    lines = [f"* BAFRA {title}", *includes,
             f"Vdd vdd 0 {vdd}",
             f"Bref source 0 V={{{reference}}}",
             "Rref source ref 200",
             f"Vhold hold 0 PWL(0 {vdd} {HOLD:.3g} {vdd} {HOLD + 30e-12:.3g} 0)",
             top,
             *[f"Cload{index} {node} 0 {{10f*cscale}}" for index, node in enumerate(["ck0", "ck90", "ck180", "ck270"])],
             "Ccount ckcnt 0 {2f*cscale}",
             "Cwindow window 0 {1f*cscale}",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
               enumerate(["ref", "ck0", "ck90", "ck180", "ck270", "ckcnt", "window"])],
             *start,
             f".ic v(xbafra.vcp)={line_p:.5f} v(xbafra.vcn)={line_n:.5f}",
             f".ic v(xbafra.xfilter.zerop)={line_p:.5f} v(xbafra.xfilter.zeron)={line_n:.5f}",
             f".ic v(xbafra.vcb)={plate:.5f}",
             ".options method=trap rshunt=1e12",
             ".control", *alters, *pauses,
             f"tran {max_step:.3g} {stop:.4g} 0 {max_step:.3g}", *resumes,
             "set wr_singlescale", "set wr_vecnames",
             "let refd = v(xbafra.refp) - v(xbafra.refn)",
             "let fbd = v(xbafra.fbp) - v(xbafra.fbn)",
             "let up = v(xbafra.upp) - v(xbafra.upn)",
             "let dv = v(xbafra.vcp) - v(xbafra.vcn)",
             "let cm = (v(xbafra.vcp) + v(xbafra.vcn))/2 - v(xbafra.vcm)",
             "let supply = -i(vdd)",
             f"wrdata {name}.txt {vectors}",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SETTLING RUN

def settling_run(includes, folder, vdd, part, code, offset_guess, alters, log):
    """The loop with a behavioural oscillator and divider fitted to this part, every other block on transistors.

    The feedback path's first edge lands 10 to 25 ps off its planned time, differently at each corner, and
    the loop takes some 200 ns to work that off through the filter zero. A run of two and a half cycles first
    measures the first cycle's detector offset, and the reference is moved so that the settling run
    starts at the offset run's zero-charge offset.
    """
    own = [line for line in includes if not line.rstrip().endswith("oscillator.sp")]
    if len(own) != len(includes) - 1:
        raise decks.SimulationError("the includes name no single oscillator netlist to replace")
    model = behavioural.oscillator(part.tuning, N)
    start = [*oscillator.bias_hint(vdd, "xbafra.xbias"),
             f".ic v(xbafra.xosc.theta)={behavioural.start_phase(part.tuning, N, FIRST_FEEDBACK):.9g}"]
    kept = [line for line in alters if not line.split()[1].startswith("n.xbafra.xosc.")]

    def deck(name, first, stop):
        reference = decks.smooth_clock(FREF, vdd, first, delay_at=SETTLE, delay=STEP_DELAY)
        return lambda step: loop_deck(name, "settling run, behavioural oscillator and divider", [*own, *model], vdd,
                                      part, code, reference, stop, step, start, kept,
                                      "v(ref) refd fbd up v(xbafra.xosc.theta) dv cm v(xbafra.vcb) v(window) supply")

    # First cycle's offset, and the reference moved by its error
    first = reference_start(FIRST_FEEDBACK, offset_guess)
    probe = FIRST_FEEDBACK + START_CYCLES / FREF
    decks.run_stepped(deck("settling_start", first, probe), folder, "settling_start", STEP)
    _, reference, feedback = read_run(folder, "settling_start", probe)
    _, offsets = measure.phase_offsets(reference, feedback)
    if len(offsets) == 0:
        raise decks.SimulationError("the settling run's first cycle shows no detector offset")
    first += offsets[0] - offset_guess
    log(f"settling run: first offset {offsets[0] * 1e12:+.2f} ps against {offset_guess * 1e12:+.2f} ps, "
        f"reference moved by {(offsets[0] - offset_guess) * 1e12:+.2f} ps")

    decks.run_stepped(deck("settling", first, STOP), folder, "settling", STEP,
                      progress=lambda text: log(f"settling run: {text}"))


def read_run(folder, name, stop):
    """Waves of a loop run that reached stop, and the rising edges of its detector inputs."""
    waves = measure.read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise decks.SimulationError(f"the {name} run ended at {time[-1] * 1e9:.1f} ns")
    reference = measure.crossings(time, waves["refd"], 0.0, "rise")
    feedback = measure.crossings(time, waves["fbd"], 0.0, "rise")
    return waves, reference, feedback


def settling_figures(run, vdd, log):
    waves, reference, feedback = run
    time = waves["time"]
    output = behavioural.output_edges(time, waves["v(xbafra.xosc.theta)"], N)
    source = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise")
    decision = measure.lock_decision(reference, feedback, output, N, FREF, cycles=LOCK_CYCLES)
    start = STOP - LOCK_CYCLES / FREF
    log(f"settling run: {decision}")

    results = {
        "locked": 1 if decision["locked"] else 0,
        "step_ps": measure.reference_step(source, 1 / FREF, SETTLE, SETTLE + 10 / FREF) * 1e12,
        "frequency_error_ppm": decision["frequency_error_ppm"],
        "slips": decision["slips"],
        "cm_drift_mv_per_us": commonmode.drift(time, waves["cm"], CM_SPAN) * 1e-3,
        "cm_error_mv": commonmode.settled(time, waves["cm"], CM_SPAN / 2) * 1e3,
        "plate_drift_mv_per_us": commonmode.drift(time, waves["v(xbafra.vcb)"], CM_SPAN) * 1e-3,
    }

    # A part that does not lock has no settled offset or spur, so those rows stay unmeasured
    if not decision["locked"]:
        return results, None
    times, offsets = measure.phase_offsets(reference, feedback)
    before = offsets[(times > SETTLE - RESIDUE_SPAN) & (times < SETTLE)]
    if len(before) == 0:
        raise measure.MeasureError("no detector offset in the span before the step")
    return results | {
        "phase_error_ps": measure.static_phase_error(reference, feedback, LOCK_CYCLES) * 1e12,
        "spur_dbc": measure.spur_dbc(output, FREF, start, STOP),
        "prestep_residue_ps": abs(float(np.mean(before)) - decision["mean_offset"]) * 1e12,
    }, decision["mean_offset"]


# MODEL AGAINST THE SETTLING RUN

def detector_delay(run, vdd):
    """Mean time from the reference's rise to UP's over the settled end of the settling run, the delay
    from an edge to the pump's charge where the behavioural divider adds none."""
    waves, _, _ = run
    time = waves["time"]
    end = time >= STOP - LOCK_CYCLES / FREF
    source = measure.crossings(time[end], waves["v(ref)"][end], vdd / 2, "rise")
    up = measure.crossings(time[end], waves["up"][end], 0.0, "rise")
    return float(np.mean(measure.edge_delays(source, up, 0.25 / FREF)))


def step_traces(run, vdd, settled):
    """Detector offset at each reference edge from the first delayed one, the measured step, and the
    pre-step offset less the settled one."""
    waves, reference, feedback = run
    source = measure.crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise")
    step = measure.reference_step(source, 1 / FREF, SETTLE, SETTLE + 10 / FREF)
    times, offsets = measure.phase_offsets(reference, feedback)
    before = offsets[(times > SETTLE - RESIDUE_SPAN) & (times < SETTLE)]
    return offsets[times > SETTLE], step, float(np.mean(before)) - settled


def model_comparison(run, vdd, part, icp, scales, settled, delay, log):
    """model_error_pct of the worst part's own model, with the settling run's own loop delay, against that
    run, or nothing where the comparison cannot be made (the reason is logged and the row reads no figure)."""
    trace, step, initial = step_traces(run, vdd, settled)
    gain = part.tuning.gain(part.dv)
    loop = model.Loop(icp, gain, N, model.Filter.nominal(*scales), delay=delay, fref=FREF)
    predicted = response.step_response(loop, step, len(trace), initial_error=initial)
    log(f"model: icp {icp * 1e6:.3f} uA, gain {gain / 1e9:.4f} GHz/V, delay {delay * 1e12:.1f} ps, "
        f"step {step * 1e12:.2f} ps, start {initial * 1e12:+.2f} ps, {len(trace)} edges")
    try:
        return {"model_error_pct": response.model_error_pct(trace, predicted)}
    except ValueError as error:
        log(f"model comparison not made: {error}")
        return {}


# TRANSISTOR RUN

def transistor_run(includes, folder, vdd, part, code, expected, alters, stand_ins, log):
    """Ten reference cycles of the whole transistor loop, started in lock with the feedback LAG late.

    Lock is taken at the offset run's zero-charge offset, so this run goes beside the settling run.
    """
    first = reference_start(part.fb_edge, expected + LAG)
    stop = first + (TRANSISTOR_CYCLES + 0.5) / FREF
    reference = decks.smooth_clock(FREF, vdd, first)
    start = [*oscillator.start(vdd, "xbafra.xosc", stand_ins, outputs=("xbafra.fb", "ckcnt"), trip=part.trip),
             *oscillator.bias_hint(vdd, "xbafra.xbias", stand_ins)]

    def deck(step):
        return loop_deck("transistor", "transistor run, ten reference cycles", includes, vdd, part, code, reference,
                         stop, step, start, alters, "v(ref) refd fbd v(ck0) dv supply")

    decks.run_stepped(deck, folder, "transistor", STEP, progress=lambda text: log(f"transistor run: {text}"))
    return stop


def transistor_figures(folder, vdd, stop, settled, log):
    """Division count, the direction of the correction, and the supply power, from the transistor run."""
    waves, reference, feedback = read_run(folder, "transistor", stop)
    time = waves["time"]
    output = measure.crossings(time, waves["v(ck0)"], vdd / 2, "rise")

    # Count: N output edges between consecutive feedback edges, the first interval after the start left out
    counts = [int(np.count_nonzero((output >= first) & (output < second)))
              for first, second in zip(feedback[1:-1], feedback[2:])]

    # Correction: over the last cycles the phase error falls back toward the settled offset every cycle
    _, offsets = measure.phase_offsets(reference, feedback)
    errors = offsets - settled
    falling = [abs(later) < abs(earlier) for earlier, later in zip(errors[-FALLING - 1:-1], errors[-FALLING:])]
    log(f"transistor run: counts {counts}, errors {[f'{error * 1e12:.1f}' for error in errors]} ps")

    results = {
        "transistor_count_ok": int(len(counts) >= TRANSISTOR_CYCLES - 3 and all(count == N for count in counts)),
        "transistor_correction_ok": int(len(errors) > FALLING and all(falling)),
    }

    # Power over whole reference cycles in lock; a run with fewer edges has no power figure
    if len(reference) >= 3:
        results["power_mw"] = measure.average_power(time, waves["supply"], vdd, reference[1], reference[-1]) * 1e3
    else:
        log(f"transistor run: {len(reference)} reference edges, too few for a power figure")
    return results


# LOCK RANGE

@dataclass
class Reach:
    band: int
    curve: reach.Curve
    points: dict                # dV of the lowest admitted lock point, the calibrated one and the highest
    code: int                   # the trim's code from the band's forced settings


def ring_reach(includes, folder, vdd, part, bands, stand_ins, alters, log):
    """The worst part's band at each N, its tuning over the grid and at the lock points that the reach check
    admits, on workers of their own beside the settling and transistor runs."""
    places = worker_folders(folder / "reach", REACH_WORKERS)
    free = list(places)
    guard = threading.Lock()

    def survey(n):
        with guard:
            place = free.pop()
        try:
            target = n * FREF
            band = part.band if n == N else bands.search(target, place)
            middle = bands.at(band, place)

            def measure(voltages):
                found = []
                for dv in voltages:
                    if dv == 0.0:
                        found.append(middle.frequency)
                        continue
                    # The period is planned from the preset's own tuning, scaled to this band, since a run
                    # counted over a few periods of a wrong estimate can show too few cycles to pass as oscillating
                    estimate = middle.frequency * part.tuning.frequency(dv) / part.tuning.frequency(0.0)
                    point = part.points.get((band, dv)) or oscillator.measure_band(
                        includes, place, vdd, band, dv, N, stand_ins, period=1 / estimate, trip=part.trip,
                        alters=alters)
                    if not point.oscillates:
                        raise decks.SimulationError(f"band {band} does not oscillate at dV = {dv:+.4f} V")
                    found.append(point.frequency)
                    log(f"reach at N = {n}: band {band} at dV = {dv * 1e3:+.1f} mV: {point.frequency / 1e9:.4f} GHz")
                return found

            try:
                curve, points = reach.survey(measure, target, refine=ENDS)
            except reach.ReachError as error:
                # The sequencer forces the band with more room, which can be the one across the target
                band += 1 if middle.frequency < target else -1
                log(f"reach at N = {n}: {error}, so band {band} is taken")
                middle = bands.at(band, place, bands.estimate(band), part.trip)
                curve, points = reach.survey(measure, target, refine=ENDS)
            gain = (curve.frequency(reach.FORCED) - curve.frequency(-reach.FORCED)) / (2 * reach.FORCED)
            log(f"reach at N = {n}: band {band}, dV " + ", ".join(f"{name} {dv * 1e3:+.1f} mV ({curve.slope(dv) / 1e9:.3f} "
                                                                 f"GHz/V)" for name, dv in points.items())
                + f", forced gain {gain / 1e9:.3f} GHz/V")
            return n, Reach(band, curve, points, trim.code(n, gain))
        except (reach.ReachError, decks.SimulationError) as error:
            log(f"reach at N = {n}: none found ({error})")
            return n, None
        finally:
            with guard:
                free.append(place)

    with ThreadPoolExecutor(REACH_WORKERS) as pool:
        return {n: found for n, found in pool.map(survey, SEED_RATIOS) if found is not None}


def seed_bandwidths(runs, reaches, scales, delay):
    """Loop bandwidth and phase margin of each working seed at every N and admitted lock point, its pump current
    scaled from the offset run's code to the trim's code at that N and the ring's gain the local one there."""
    loop_filter = model.Filter.nominal(*scales)
    results = [model.crossover(run["icp_ua"] * 1e-6 * part.code / OFFSET_CODE, part.curve.slope(dv), n, loop_filter,
                               delay, FREF)
               for run in runs if run["works"] for n, part in reaches.items() for dv in part.points.values()]
    return [unity for unity, _ in results], [margin for _, margin in results]


def reach_phase_errors(locked, zero, ends):
    """Static phase error (ps) at the lock point and at both ends of the reach, and the worst of the three.

    The settling run gives the lock point's offset. At each end it is moved by what the offset run of the same
    part shows between dV = 0 and that end, since the settling run locks only at its own voltage.
    """
    figures = {"phase_error_lock_ps": abs(locked) * 1e12}
    for name in ("low", "high"):
        end = ends.get(name)
        if end is None or not end["works"]:
            raise decks.SimulationError(f"the offset run at the {name} end of the reach gives no offset")
        figures |= {f"offset_{name}_end_ps": end["offset_ps"],
                    f"phase_error_{name}_ps": abs(locked + end["offset_ps"] * 1e-12 - zero) * 1e12}
    figures["phase_error_ps"] = max(figures[f"phase_error_{name}_ps"] for name in ("low", "lock", "high"))
    return figures


def end_offsets(includes, folder, vdd, seed, points, log):
    """The worst part's offset run with the lines held at both ends of the admitted reach at N = 8."""
    def work(name):
        place = folder / "offset" / f"reach_{name}"
        place.mkdir(parents=True, exist_ok=True)
        run = offset.offset_run(includes, place, vdd, [seed], code=OFFSET_CODE, dv=points[name])[0]
        log(f"seed {seed} at dV = {points[name] * 1e3:+.1f} mV ({name} end): works {run['works']}, "
            f"offset {run['offset_ps']:+.2f} ps")
        return name, run

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(work, ("low", "high")))


def offset_runs(includes, folder, vdd, log):
    """The offset run over every seed, on parallel workers that each take a share of the seeds in a folder
    of their own."""
    seeds = list(SEEDS)
    shares = [seeds[index::OFFSET_WORKERS] for index in range(OFFSET_WORKERS)]

    def work(index):
        place = folder / "offset" / f"drawn{index}"
        place.mkdir(parents=True, exist_ok=True)
        runs = offset.offset_run(includes, place, vdd, shares[index], code=OFFSET_CODE)
        log(f"offset run, seeds {shares[index][0]} to {shares[index][-1]}: done")
        return runs

    with ThreadPoolExecutor(len(shares)) as pool:
        found = [run for runs in pool.map(work, range(len(shares))) for run in runs]
    return sorted(found, key=lambda run: run["seed"])


def matched_offset(includes, folder, vdd, seed, log):
    """The worst part's offset run again with the pump's common-mode loop matched."""
    place = folder / "offset" / "matched"
    place.mkdir(parents=True, exist_ok=True)
    matched = offset.common_mode_loop(offset.device_names(includes))
    run = offset.offset_run(includes, place, vdd, [seed], code=OFFSET_CODE, matched=matched)[0]
    log(f"seed {seed} with the common-mode loop matched: works {run['works']}, offset {run['offset_ps']:+.2f} ps")
    return run


def main():
    parser = decks.bench_arguments(__doc__)
    corner = parser.parse_args().corner
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "loop")
    notes = open(folder / "loop_notes.txt", "w")
    begun = time.monotonic()

    def log(text):
        line = f"[{(time.monotonic() - begun) / 60:5.1f} min] {text}"
        print(line, file=notes, flush=True)
        print(line, file=sys.stderr, flush=True)

    # OFFSET RUN
    runs = offset_runs(includes, folder, vdd, log)
    worst = offset.worst_seed(runs)
    for run in runs:
        log(f"seed {run['seed']}: works {run['works']}, offset {run['offset_ps']:+.2f} ps, pump {run['icp_ua']:.3f} uA")
    working = [run for run in runs if run["works"]]
    expected_offset = worst["offset_ps"] * 1e-12 if worst["works"] else 0.0

    # WORST PART, its preset beside its offset run with the common-mode loop matched
    cells = mismatch.subcircuits(mismatch.netlist_files(includes))
    oscillator_names = mismatch.transistors(cells, ["Xosc oscillator", "Xbias bias"])
    alters = mismatch.alter_lines(mismatch.offsets(oscillator_names, worst["seed"]))
    bands = Bands(includes, vdd, log, stand_ins, alters)
    with ThreadPoolExecutor(1) as pool:
        matched = pool.submit(matched_offset, includes, folder, vdd, worst["seed"], log)
        part = preset(includes, folder, vdd, log, stand_ins, alters, bands)
        worst_matched = matched.result()
    code = trim.code(N, part.gain)
    loop_names = mismatch.transistors(cells, ["Xbafra bafra"])
    loop_alters = mismatch.alter_lines(mismatch.offsets(loop_names, worst["seed"], root="xbafra"))
    log(f"trim code {code}, {len(loop_alters)} offsets")

    # SETTLING AND TRANSISTOR RUNS, with the lock range beside them
    def lock_range():
        reaches = ring_reach(includes, folder, vdd, part, bands, stand_ins, alters, log)
        ends = {}
        if worst["works"] and N in reaches:
            ends = end_offsets(includes, folder, vdd, worst["seed"], reaches[N].points, log)
        return reaches, ends

    with ThreadPoolExecutor(3) as pool:
        settling = pool.submit(settling_run, includes, folder, vdd, part, code, expected_offset, loop_alters, log)
        transistor = pool.submit(transistor_run, includes, folder, vdd, part, code, expected_offset, loop_alters,
                                 stand_ins, log)
        ranged = pool.submit(lock_range)
        settling.result()
        stop = transistor.result()
        reaches, ends = ranged.result()
    run = read_run(folder, "settling", STOP)
    results, settled = settling_figures(run, vdd, log)
    locked_offset = settled
    settled = expected_offset if settled is None else settled
    delay = detector_delay(run, vdd)
    results |= {"detector_delay_ps": delay * 1e12, "divider_delay_ps": part.divider_delay * 1e12}
    if results["locked"]:
        icp = worst["icp_ua"] * 1e-6 * code / OFFSET_CODE
        results |= model_comparison(run, vdd, part, icp, decks.corner_scales(corner), settled, delay, log)
    results |= transistor_figures(folder, vdd, stop, settled, log)

    results |= {"band": part.band, "pump_code": code, "preset_dv_mv": part.dv * 1e3,
                "gain_ghz_per_v": part.gain / 1e9, "seed": worst["seed"], "seed_works": int(worst["works"]),
                "seeds_failing": len(runs) - len(working)}
    for name, dv in (reaches[N].points.items() if N in reaches else ()):
        results |= {f"reach_{name}_mv": dv * 1e3, f"reach_{name}_gain_ghz_per_v": reaches[N].curve.slope(dv) / 1e9}

    # Static phase error at the lock point and at both ends of the reach
    if locked_offset is not None and "phase_error_ps" in results:
        try:
            results |= reach_phase_errors(locked_offset, worst["offset_ps"] * 1e-12, ends)
        except decks.SimulationError as error:
            log(f"phase_error_ps is not given: {error}")
            del results["phase_error_ps"]

    # Cost of the common-mode loop's own offsets on the worst part
    if worst["works"] and worst_matched["works"]:
        results["cm_loop_cost_ps"] = worst["offset_ps"] - worst_matched["offset_ps"]
        results["offset_worst_matched_ps"] = worst_matched["offset_ps"]

    # Spread over the seeds whose detector and pump work; with fewer than two there is none to print
    if len(working) >= 2:
        spread = offset.summary(runs)
        results |= {name: spread[name] for name in ("offset_mean_ps", "offset_sigma_ps", "offset_worst_ps",
                                                     "icp_mean_ua", "icp_sigma_pct")}
        try:
            if set(reaches) != set(SEED_RATIOS):
                raise ValueError(f"N = {sorted(set(SEED_RATIOS) - set(reaches))} has no lock range")
            bandwidths, margins = seed_bandwidths(runs, reaches, decks.corner_scales(corner),
                                                  part.divider_delay + delay)
            results |= {"seed_bw_min_mhz": min(bandwidths) / 1e6, "seed_bw_max_mhz": max(bandwidths) / 1e6,
                        "seed_pm_min_deg": min(margins)}
        except ValueError as error:
            log(f"the seed rows are not given: {error}")
    results["cpu_s"] = decks.cpu_seconds()
    log(f"done, {results['cpu_s']:.0f} CPU s")
    decks.print_figures(results)


if __name__ == "__main__":
    main()
