#!/usr/bin/env python3
"""Model bench: each block measured at one corner on matched devices, then the model of the trimmed loop."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import commonmode, decks, measure, offset, oscillator, reach, settling, trim, window  # noqa: E402
from bafra.model import Filter, Loop, jitter  # noqa: E402

FREF = 400e6
RATIOS = range(6, 11)
JITTER_N = 8
FORCE_DV = 0.2
LOCK_REACH = 0.25         # V either side of dV = 0 at the band ends that the logic's analog side takes
FORCED_SPAN = 0.15        # frequency change at the forced dV expected before one band is measured
FIRST_BAND = 16           # the search's first probe
BAND_RATIO = 1.05         # band-to-band frequency step assumed while one band is known
CODES = range(1, 64)
CODE_BITS = 6

# The lock time's static offset, run at either sign: the specification's limit on the static phase error,
# which every part that meets that row lies within
LOCK_OFFSET_PS = 15.0
LOCK_FIGURES = {"trip_up_ps": "lock_trip_up_ps", "trip_down_ps": "lock_trip_down_ps",
                "window_delay_ps": "window_delay_ps", "force_settle_ns": "force_settle_ns",
                "preset_settle_ns": "preset_settle_ns", "bias_settle_ns": "bias_settle_ns",
                "offset_ps": "lock_offset_ps", "pump_factor": "lock_pump_factor"}   # parameter key: figure

# Detector run: zero-lag cycles, the window sweep, then one without a feedback edge so UP stays set
SETTLE_CYCLES = 2
RAMP_SETTLE_CYCLES = 6
HELD_CYCLES = 1

# Impulse sensitivity run
KICKS = 20
KICK_CYCLES = 3           # cycles from one kick to the next
SKIPPED_CYCLES = 2        # rising crossings left out after a kick while the swing recovers
LEAD_CYCLES = 5
KICK_WIDTH = 4e-12
KICK_SHARE = 0.02         # kick charge against an estimate of qmax
NODE_ESTIMATE = 100e-15   # F, only to size the kick; qmax uses the measured capacitance
ISF_STEPS = 100           # largest step, per ring period
STAGES = 4
WIDEST_GAP = 0.15         # cycle share that the kick phases may leave uncovered

# Pump start from a supply ramp, where its operating point is not found
PUMP_SETTLE = 480e-9      # after the ramp; the bias and pump reference settle within 400 ns at ss and -40 C
PUMP_STEP = 0.1e-9
PUMP_MAX_STEP = 1e-9
PUMP_KEPT = 1e-9          # only the end of the run is written

# Noise runs
NOISE_PHASES = 16
WHITE_FROM = 100e6        # Hz, where the device noise is taken as white
FLICKER_TO = 100e3        # Hz, below which the excess over white is taken as flicker


class BenchError(measure.MeasureError):
    pass


# BAND SEARCH

def rtl_band(frequencies, target):
    """The band that the search finds, or None while the bracket around the target is not measured yet.

    The search ends on the highest band below the target and keeps it or the next band up, whichever lies
    nearer. Where the bands rise monotonically, that is the band nearest the target among those measured
    either side of it.
    """
    bands = sorted(frequencies)
    values = [frequencies[band] for band in bands]
    if not bands:
        return None
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise BenchError("a band frequency is not a finite positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BenchError(f"band frequencies do not rise with the band: {dict(zip(bands, values))}")
    below = [band for band in bands if frequencies[band] < target]
    if not below:
        return 0 if 0 in frequencies else None
    low = below[-1]
    if low == oscillator.BANDS - 1:
        return low
    if low + 1 not in frequencies:
        return None
    return min((low, low + 1), key=lambda band: abs(frequencies[band] - target))


def next_band(frequencies, target, estimated=()):
    """Band to measure next for target: the first step, then an estimate from log frequency against band.

    Bands in estimated carry only a probe's estimate, so they bound no bracket and may be measured next.
    """
    if not frequencies:
        return FIRST_BAND
    bands = sorted(frequencies)
    if len(bands) == 1:
        estimate = bands[0] + math.log(target / frequencies[bands[0]]) / math.log(BAND_RATIO)
    else:
        logs = np.log([frequencies[band] for band in bands])
        above = int(np.clip(np.searchsorted(logs, math.log(target)), 1, len(bands) - 1))
        first, second = bands[above - 1], bands[above]
        slope = (logs[above] - logs[above - 1]) / (second - first)
        estimate = first + (math.log(target) - logs[above - 1]) / slope
    below = [band for band in bands if frequencies[band] < target and band not in estimated]
    above = [band for band in bands if frequencies[band] >= target and band not in estimated]

    # The nearest band to the estimate lies in the bracket for an error of up to one band either way,
    # against half that for the band below it. Stay inside the bracket already known.
    lowest = below[-1] + 1 if below else 0
    highest = above[0] - 1 if above else oscillator.BANDS - 1
    band = int(np.clip(round(estimate), lowest, highest))
    if band in frequencies and band not in estimated:
        band = next(candidate for candidate in range(lowest, highest + 1) if candidate not in frequencies)
    return band


def gain(low, high, dv=FORCE_DV):
    """Oscillator gain (Hz/V of differential control) from the frequencies at -dv and +dv."""
    if not all(math.isfinite(value) and value > 0 for value in (low, high, dv)):
        raise BenchError("the forced frequencies and dV must be finite and positive")
    result = (high - low) / (2 * dv)
    if result <= 0:
        raise BenchError(f"the frequency falls with the control voltage ({result:.4g} Hz/V)")
    return result


# DELAYS

def high_time(time, value, start, stop):
    """Time that value spends above zero between start and stop, from its interpolated zero crossings."""
    time, value = measure._waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("the window lies outside the run")
    edges = measure.crossings(time, value, 0.0, "both")
    edges = [start, *edges[(edges > start) & (edges < stop)], stop]
    high = np.interp(start, time, value) >= 0
    total = 0.0
    for first, second in zip(edges[:-1], edges[1:]):
        total += (second - first) if high else 0.0
        high = not high
    return total


# PUMP

def code_currents(rows, codes):
    """Differential pump current of each code from rows of (code, current into vcp's source, current into
    vcn's source), which must hold exactly the codes asked for, in order.

    The pump pushes its current into vcp and pulls it from vcn, so the source on vcp takes it in and the
    source on vcn gives it out, and the differential current is half the difference.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) == 0:
        raise BenchError("the pump rows must hold a code and two currents each")
    if not np.all(np.isfinite(rows)):
        raise BenchError("a pump current is not finite")
    found = rows[:, 0].astype(int).tolist()
    if found != list(codes):
        raise BenchError(f"the pump rows hold codes {found}, not {list(codes)}")
    currents = (rows[:, 1] - rows[:, 2]) / 2
    if np.any(currents <= 0):
        raise BenchError(f"code {found[int(np.argmax(currents <= 0))]} gives no current into vcp")
    return dict(zip(found, currents.tolist()))


def pump_codes(trim_codes):
    """The trim's codes and both ends of the range."""
    return sorted(set(trim_codes) | {CODES[0], CODES[-1]})


# IMPULSE SENSITIVITY

def kick_shifts(crossings, kicks, period, skipped=SKIPPED_CYCLES):
    """Time shift that each kick leaves on the ring's rising crossings, and the ring period.

    Least-squares fit of every crossing to a straight line in its index plus one step a kick, leaving out
    skipped crossings from each kick on while the swing recovers. A crossing under the kick's pulse is one
    of them, since leaving out one more would leave none between that kick and the next. A positive shift
    is a delay.
    """
    crossings = measure._edges(crossings, "ring crossings")
    kicks = measure._edges(kicks, "kick times")
    if len(kicks) == 0 or not math.isfinite(period) or period <= 0:
        raise BenchError("the fit needs kicks and a positive period estimate")
    if kicks[0] < crossings[0] + period or kicks[-1] > crossings[-1] - (skipped + 1) * period:
        raise BenchError("every kick needs crossings before it and after its recovery")
    kept = np.ones(len(crossings), dtype=bool)
    for kick in kicks:
        first = int(np.searchsorted(crossings, kick - KICK_WIDTH))
        kept[first:first + skipped] = False
    index = np.arange(len(crossings), dtype=float)
    steps = (crossings[:, None] > kicks[None, :]).astype(float)
    design = np.column_stack([np.ones(len(crossings)), index, steps])[kept]
    if len(design) < design.shape[1] + 2:
        raise BenchError("too few crossings for the fit")
    between = np.diff(np.searchsorted(crossings[kept], kicks))
    if np.any(between == 0):
        raise BenchError("two kicks have no kept crossing between them")
    solution, _, rank, _ = np.linalg.lstsq(design, crossings[kept], rcond=None)
    if rank < design.shape[1]:
        raise BenchError("the crossings do not determine every kick's shift")
    return solution[2:], float(solution[1])


def impulse_sensitivity(shifts, period, qmax, charge):
    """ISF at each kick from its time shift: the phase it takes, in radians, per charge in units of qmax.
    A delay is a phase lag, so it gives a negative ISF."""
    shifts = np.asarray(shifts, dtype=float)
    if not np.all(np.isfinite(shifts)) or len(shifts) == 0:
        raise BenchError("the kicks' shifts must be finite")
    for name, value in (("period", period), ("qmax", qmax), ("charge", charge)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the {name} must be positive, got {value}")
    return -2 * math.pi * shifts / period * qmax / charge


def kick_phases(crossings, kicks, period):
    """Phase of each kick as a share of the cycle, from the last rising crossing before it."""
    crossings = measure._edges(crossings, "ring crossings")
    phases = []
    for kick in measure._edges(kicks, "kick times"):
        before = crossings[crossings <= kick]
        if len(before) == 0:
            raise BenchError(f"no ring crossing before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_mean(phases, values):
    """Mean over one cycle of values sampled at phases (shares of the cycle), by the trapezoid rule."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or len(phases) < 3:
        raise BenchError("phases and values must be two lists of three or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise BenchError("a phase or value is not finite")
    if np.any((phases < 0) | (phases >= 1)):
        raise BenchError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.append(phases, phases[0] + 1))
    if gaps.max() > WIDEST_GAP:
        raise BenchError(f"the phases leave {gaps.max():.2f} of the cycle uncovered")
    return float(np.sum(gaps * (values + np.roll(values, -1)) / 2))


def periodic_interp(phases, values, at):
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases[order], np.asarray(values, dtype=float)[order],
                     period=1.0)


def node_capacitance(time, difference, kicks, charge, period):
    """Capacitance of one node of the kicked pair, from the step each kick leaves on the differential voltage
    against the cycle before it. The charge enters one node and leaves the other, so the step is 2q/C."""
    time, difference = measure._waveform(time, difference)
    after = np.asarray(kicks, dtype=float) + KICK_WIDTH / 2
    if np.any(after - period < time[0]) or np.any(after > time[-1]):
        raise BenchError("a kick lies too near either end of the run")
    steps = np.interp(after, time, difference) - np.interp(after - period, time, difference)
    if np.median(steps) <= 0:
        raise BenchError("the kicks do not raise the differential voltage")
    return float(2 * charge / np.median(steps))


# NOISE

def read_spectrum(path):
    """Frequency and current PSD (A^2/Hz) from an ngspice wrdata file of inoise_spectrum (A/sqrt(Hz))."""
    data = measure.read_wrdata(path)
    if "frequency" not in data or "inoise_spectrum" not in data:
        raise BenchError(f"{path} holds no frequency or inoise_spectrum")
    frequency, density = data["frequency"], data["inoise_spectrum"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BenchError(f"{path} holds no rising frequencies with positive noise")
    return frequency, density ** 2


def white_and_flicker(frequency, psd):
    """White PSD (A^2/Hz, median at and above WHITE_FROM) and flicker coefficient K (A^2, PSD = K/f below
    FLICKER_TO, from the excess over white)."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    high, low = frequency >= WHITE_FROM, frequency <= FLICKER_TO
    if not high.any() or not low.any():
        raise BenchError(f"the spectrum must reach below {FLICKER_TO:.3g} Hz and above {WHITE_FROM:.3g} Hz")
    white = float(np.median(psd[high]))
    excess = np.clip(psd[low] - white, 0.0, None) * frequency[low]
    return white, float(np.mean(excess))


def on_offsets(frequency, psd, offset):
    """PSD interpolated in log-log onto the offsets."""
    return np.exp(np.interp(np.log(offset), np.log(frequency), np.log(psd)))


def oscillator_ssb(offset, isf_rms, isf_dc, white, flicker, qmax, stages=STAGES):
    """Free-running L (1/Hz) of the ring: white noise through the ISF's rms, flicker through its mean."""
    ssb = jitter.isf_phase_noise(offset, isf_rms, white, qmax, stages)
    if flicker > 0 and abs(isf_dc) > 0:
        ssb = ssb + jitter.isf_phase_noise(offset, abs(isf_dc), flicker, qmax, stages) / np.asarray(offset)
    return ssb


# LOCK

def lock_parameters(bands, picks, gains, currents, ratios=tuple(RATIOS)):
    """What the lock sequence needs from this corner: each measured band's ring frequency at dV = 0 (Hz),
    the band picked at each N and its gain (Hz/V), and the pump current (A) of each measured code."""
    for n in ratios:
        if n not in picks or n not in gains:
            raise BenchError(f"N = {n} has no band or gain")
        if picks[n] not in bands:
            raise BenchError(f"band {picks[n]} of N = {n} has no frequency")
    return {"fref": FREF, "ratios": list(ratios), "force_dv": FORCE_DV,
            "band_frequency": dict(sorted(bands.items())), "band": {n: picks[n] for n in ratios},
            "gain": {n: gains[n] for n in ratios}, "pump_current": dict(sorted(currents.items()))}


def lock_inputs(detector, filter_settling, bias_settling):
    """The lock sequence's window, settling and offset figures measured here, by the parameter key of
    the logic's analog side. A figure that was not measured is left out."""
    inputs = {"offset_ps": LOCK_OFFSET_PS}
    measured = {"trip_up_ps": detector.get("trip_up"), "trip_down_ps": detector.get("trip_down"),
                "window_delay_ps": detector.get("window_delay")}
    inputs |= {key: value * 1e12 for key, value in measured.items() if value is not None}
    settled = {"force_settle_ns": filter_settling.get("force"), "preset_settle_ns": filter_settling.get("preset")}
    inputs |= {key: value for key, value in settled.items() if value is not None}
    if bias_settling is not None:
        inputs["bias_settle_ns"] = bias_settling * 1e9
    return inputs


def logic_parameters(parameters, inputs, scales):
    """The logic's parameter set for this corner, from the bands, gains, pump and lock inputs measured here.
    Keys whose figure was not measured are left out.

    Every band's frequency at dV = 0 is interpolated over the measured bands, and its gain over the picked
    bands as a share of its frequency, so the ends at -0.25 and +0.25 V are estimates away from the bands
    that the search visits.
    """
    from bafra import logic

    measured = sorted(parameters["band_frequency"].items())
    if len(measured) < 2:
        raise BenchError("the lock time needs two or more measured bands")
    indices = np.array([band for band, _ in measured], dtype=float)
    frequencies = np.array([frequency for _, frequency in measured])
    everything = np.arange(oscillator.BANDS, dtype=float)
    slope_low = (frequencies[1] - frequencies[0]) / (indices[1] - indices[0])
    slope_high = (frequencies[-1] - frequencies[-2]) / (indices[-1] - indices[-2])
    middle = np.interp(everything, indices, frequencies)
    middle = np.where(everything < indices[0], frequencies[0] + slope_low * (everything - indices[0]), middle)
    middle = np.where(everything > indices[-1], frequencies[-1] + slope_high * (everything - indices[-1]), middle)

    picked = sorted((parameters["band"][n], parameters["gain"][n] / parameters["band_frequency"][parameters["band"][n]])
                    for n in parameters["ratios"])
    share = np.interp(everything, [band for band, _ in picked], [value for _, value in picked])
    reach = LOCK_REACH * share * middle
    nominal = [code * trim.UNIT_A for code in parameters["pump_current"]]
    factors = [current / unit for current, unit in zip(parameters["pump_current"].values(), nominal) if unit > 0]
    params = dict(inputs) | {"rscale": scales[0], "cscale": scales[1], "curvature": 0.0,
                             "band_low_ghz": list((middle - reach) / 1e9),
                             "band_high_ghz": list((middle + reach) / 1e9),
                             "pump_factor": float(np.median(factors)) * scales[0]}
    return params


def unmeasured(params):
    """The keys of the logic's lock case that params lacks."""
    from bafra import logic

    return [key for key in logic.LOCK_KEYS if key not in params]


def lock_time_us(params, ratios, process, folder):
    """Longest lock time over N and both signs of the static offset, from the logic's own sequence around
    this corner's parameter set."""
    from bafra import logic

    if missing := unmeasured(params):
        raise BenchError(f"the lock time needs {', '.join(missing)}")
    cases = [logic.Case(f"lock_time_n{n}_{'plus' if sign > 0 else 'minus'}", process, n,
                        params=params | {"offset_ps": sign * params["offset_ps"]})
             for n in ratios for sign in (1, -1)]
    results = logic.run(cases, Path(folder) / "logic")
    missing = [case.name for case, result in zip(cases, results) if result["lock_time"] is None]
    if missing:
        raise BenchError(f"the RTL did not lock in {', '.join(missing)}")
    return max(result["lock_time"] for result in results) * 1e6


# DECKS

def rails(value, width):
    return " ".join(oscillator.rail(bit) for bit in oscillator.bits(value, width))


def detector_deck(includes, vdd, code, ramp, plate=None, sweep=(), held=True, name="detector"):
    start = [0.0] * (RAMP_SETTLE_CYCLES if ramp else SETTLE_CYCLES)
    lags = start + list(sweep) + [None] * (HELD_CYCLES if held else 0)
    stop = len(lags) * offset.PERIOD
    lines = ["* BAFRA detector delay, window trip points and held UP levels",
             *offset.bench_lines(includes, vdd, code, lags, stop, ramp, plate),
             ".options method=trap",
             f".tran {offset.STEP:.3g} {stop:.5g} 0 {offset.MAX_STEP:.3g}" + (" uic" if ramp else ""),
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "let refd = v(refp) - v(refn)",
             "let fbd = v(fbp) - v(fbn)",
             f"wrdata {name}.txt v(ref) v(fb) v(upp) v(upn) v(dnp) v(dnn) refd fbd v(window)",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", lags


def detector_figures(waves, vdd, lags):
    """Reference-to-UP and feedback-to-DN delays and the UP width of the last cycle of the zero-lag start,
    and the held levels of the pump's inputs at the end of the run."""
    time = waves["time"]
    reference, _ = offset.edge_times(lags)
    settled = next(index for index, lag in enumerate(lags) if lag != 0.0)
    if time[-1] < reference[-1] + offset.PERIOD / 2:
        raise decks.SimulationError(f"the detector run ended at {time[-1] * 1e9:.2f} ns")
    up = waves["v(upp)"] - waves["v(upn)"]
    down = waves["v(dnp)"] - waves["v(dnn)"]
    start, stop = reference[settled - 1] - offset.PERIOD / 4, reference[settled - 1] + offset.PERIOD / 2
    window = (time >= start) & (time <= stop)
    inside = {name: waves[name][window] for name in waves}
    ref_up = measure.edge_delays(measure.crossings(inside["time"], inside["v(ref)"], vdd / 2),
                         measure.crossings(inside["time"], up[window]), offset.PERIOD / 4)
    fb_down = measure.edge_delays(measure.crossings(inside["time"], inside["v(fb)"], vdd / 2),
                          measure.crossings(inside["time"], down[window]), offset.PERIOD / 4)
    held = {name: float(waves[name][-1]) for name in ("v(upp)", "v(upn)", "v(dnp)", "v(dnn)")}
    if held["v(upp)"] <= held["v(upn)"] or held["v(dnp)"] >= held["v(dnn)"]:
        raise BenchError(f"UP is not held set and DN clear at the end of the run: {held}")
    return {"ref_up": float(ref_up[0]), "fb_down": float(fb_down[0]),
            "up_width": high_time(time, up, start, stop), "held": held}


def pump_circuit(includes, vdd, held, noise_code, supply):
    """Pump and bias with the lines held at VDD/2 and UP and DN both set at noise_code, as at lock.
    The common-mode amplifier drives vcb, which carries no filter here."""
    middle = vdd / 2
    on_p, on_n = held["v(upp)"], held["v(upn)"]
    return [*includes,
            f"Vdd vdd 0 {supply}",
            f"Xpump upp upn dnp dnn vcp vcn vcb {' '.join(f'c{bit}' for bit in range(CODE_BITS))} vcm ibcp vdd 0 pump",
            "Xbias 0 vcm vbn ibcp ibring vdd 0 bias",
            f"Vring ibring 0 {middle:.5f}",
            f"Vupp upp 0 {on_p:.5f}", f"Vupn upn 0 {on_n:.5f}",
            f"Vdnp dnp 0 {on_p:.5f}", f"Vdnn dnn 0 {on_n:.5f}",
            *[f"Vc{bit} c{bit} 0 {vdd if level else 0}" for bit, level in enumerate(oscillator.bits(noise_code, CODE_BITS))],
            f"Vlinep vcp 0 {middle:.5f}", f"Vlinen vcn 0 {middle:.5f}",
            "Hlinep meterp 0 Vlinep 1", "Hlinen metern 0 Vlinen 1",
            "Iinject vcn vcp dc 0 ac 1",
            *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
              enumerate(["upp", "upn", "dnp", "dnn", "vcm", "vbn", "ibcp", "ibring", "vcb"])]]


def pump_deck(includes, vdd, held, noise_code, codes, start=None):
    """The pump's noise at noise_code, then the current of each code with UP held.

    Each code takes an operating point of its own. A sweep of the code stops where three bits change at
    once (27 to 28 at tt), and each operating point costs about a CPU second, so only the codes asked for
    are run. start holds node voltages from the end of a supply ramp, which then replace the bias hint
    as the nodeset.

    A deck started from a ramp also shunts every node by 1 Tohm. A node left floating behind an open
    switch (x4 with the code-leg fault, at code 1 and ss) found no operating point from the ramp's
    nodeset alone. The shunt carries under 1 pA."""
    if start is None:
        hints = [line.replace(".ic", ".nodeset") for line in oscillator.bias_hint(vdd)]
    else:
        hints = [f".nodeset v({node})={value:.6g}" for node, value in start.items()] + [".options rshunt=1e12"]
    lines = ["* BAFRA pump current per code and pump noise", *pump_circuit(includes, vdd, held, noise_code, vdd),
             *hints,
             ".control", "set wr_singlescale", "set wr_vecnames",

             # The noise goes first, since ngspice numbers its plots on after the operating points
             "noise v(meterp, metern) iinject dec 5 1k 1g",
             "setplot noise1", "wrdata pump_noise.txt inoise_spectrum",
             f"alter vdnp dc={held['v(dnp)']:.5f}", f"alter vdnn dc={held['v(dnn)']:.5f}"]
    for code in codes:
        lines += [f"alter vc{bit} dc={vdd if level else 0}" for bit, level in enumerate(oscillator.bits(code, CODE_BITS))]
        lines += ["op", f'echo "{code} $&i(vlinep) $&i(vlinen)" >> pump_codes.txt']
    lines += [f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_ramp_deck(includes, vdd, held, noise_code):
    """The pump deck's circuit from a supply ramp, every node voltage written at the end."""
    stop = oscillator.RAMP + PUMP_SETTLE
    lines = ["* BAFRA pump started from a supply ramp",
             *pump_circuit(includes, vdd, held, noise_code, f"PWL(0 0 {oscillator.RAMP:.3g} {vdd})"),
             ".options method=trap",
             f".tran {PUMP_STEP:.3g} {stop:.5g} {stop - PUMP_KEPT:.5g} {PUMP_MAX_STEP:.3g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata pump_ramp.txt all",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_end(path):
    """Every node voltage on the last row of a ramp run's wrdata file of all vectors.

    The file holds the time twice, and branch currents and the devices' internal nodes carry a '#',
    so those columns are left out."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] if Path(path).exists() else []
    if len(rows) < 2:
        raise BenchError(f"{path} holds no rows of node voltages")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise BenchError(f"{path}: the last row has {len(last)} columns, the header {len(names)}")
    try:
        values = [float(word) for word in last]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    nodes = {name: value for name, value in zip(names, values) if name != "time" and "#" not in name}
    if not nodes or not all(math.isfinite(value) for value in nodes.values()):
        raise BenchError(f"{path} holds no finite node voltages")
    return nodes


def ring_loads(vdd):
    """The buffers that load the ring in the oscillator, and the series R and C that stand for its dummy
    buffers' inputs. The divider's tap ends in a clock-sized load."""
    lines = []
    for stage in (1, 3):
        lines += [f"Xq{stage} p{stage} n{stage} qp{stage} qn{stage} vbn vdd 0 quadbuf",
                  f"Cqp{stage} qp{stage} 0 {{10f*cscale}}", f"Cqn{stage} qn{stage} 0 {{10f*cscale}}"]
    lines += ["Xt1 p1 n1 tap1 vbn vdd 0 tapbuf", "Ct1 tap1 0 {2f*cscale}"]
    for kind, stages, resistance, capacitance in (("q", (2, 4), "7.8k", "3.68f"), ("t", (2, 3, 4), "57.8k", "0.31f")):
        for stage in stages:
            for side in ("p", "n"):
                node = f"l{kind}{stage}{side}"
                lines += [f"R{node} {side}{stage} {node} {{{resistance}*rscale}}", f"C{node} {node} 0 {{{capacitance}*cscale}}"]
    nets = [f"{kind}{stage}" for stage in range(1, 5) for kind in ("p", "n")] + ["qp1", "qn1", "qp3", "qn3", "tap1"]
    lines += [f"Cw{index} {net} 0 {{0.15f*cscale*wscale}}" for index, net in enumerate(nets + ["vbn", *LINES])]
    return lines


def kick_schedule(period, charge):
    """Kick times, spread over the cycle, and the PWL text of their triangular current pulses."""
    times = [(LEAD_CYCLES + KICK_CYCLES * kick + (kick + 0.5) / KICKS) * period for kick in range(KICKS)]
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    stop = (LEAD_CYCLES + KICK_CYCLES * KICKS + SKIPPED_CYCLES + 0.5) * period
    return np.array(times), " ".join(points), stop


def isf_deck(includes, vdd, band, reference, period, charge, lines):
    """The ring and its buffers with the kicks on stage 2. The bias cell is left out and its lines are held
    at its operating point, which takes a fifth of the devices out of the longest run."""
    middle = vdd / 2
    times, points, stop = kick_schedule(period, charge)
    step = period / ISF_STEPS
    swing = 0.25
    start = " ".join(f"v({node})={vdd - swing * (1.0 - high):.4f}" for node, high in oscillator.RING_START.items())
    lines = ["* BAFRA ring impulse sensitivity: charge kicks on stage 2", *includes,
             f"Vdd vdd 0 {vdd}", f"Vcp vcp 0 {middle:.5f}", f"Vcn vcn 0 {middle:.5f}",
             f"Vbn vbn 0 {reference.vbn:.7g}",
             *[f"V{line} {line} 0 {lines[line]:.6f}" for line in LINES],
             *[f"Xcell{stage} {' '.join(ports)} {' '.join(LINES)} vdd 0 ring_cell" for stage, ports in
               enumerate((("n4", "p4", "p1", "n1"), ("p1", "n1", "p2", "n2"), ("p2", "n2", "p3", "n3"),
                          ("p3", "n3", "p4", "n4")), 1)],
             *ring_loads(vdd),
             f"Ikick n2 p2 PWL({points})",
             f".ic {start}",
             ".options method=trap rshunt=1e12",
             f".tran {step:.3g} {stop:.5g} 0 {step:.3g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata isf.txt v(p1) v(n1) v(p2) v(n2)",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", times, stop


LINES = ["switch", "cross", "band0", "band1", "band2", "band3", "band4"]


def ring_bias_deck(includes, vdd, band):
    """The bias block on the ring's bias cell: the line voltages, and the noise voltage of each tail line
    and of their difference, so that the noise of ibring is in both lines and their correlation is kept.

    Rpump stands for the pump's reference diode on ibcp, as in the oscillator reference run."""
    middle = vdd / 2
    lines = ["* BAFRA ring bias lines and their noise", *includes,
             f"Vdd vdd 0 {vdd}", f"Vcp vcp 0 dc {middle:.5f} ac 1", f"Vcn vcn 0 {middle:.5f}",
             "Xbias 0 vcm vbn ibcp ibring vdd 0 bias",
             "Rpump ibcp 0 30k",
             f"Xring_bias vcp vcn {rails(band, 5)} ibring {' '.join(LINES)} vdd 0 ring_bias",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
               enumerate(["vcm", "vbn", "ibcp", "ibring", *LINES])],
             *[line.replace(".ic", ".nodeset") for line in oscillator.bias_hint(vdd)],
             ".options rshunt=1e12",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "noise v(switch) vcp dec 5 1k 1g", "setplot noise1", "wrdata switch_noise.txt onoise_spectrum",
             "noise v(cross) vcp dec 5 1k 1g", "setplot noise3", "wrdata cross_noise.txt onoise_spectrum",
             "noise v(switch, cross) vcp dec 5 1k 1g", "setplot noise5", "wrdata difference_noise.txt onoise_spectrum",
             "op", 'echo "' + " ".join(f"$&v({line})" for line in LINES) + '" > bias_lines.txt',
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_noise_deck(includes, vdd, lines, levels):
    """One ring cell with its inputs, outputs and bias lines held at one point of the cycle.

    The noise is the cell's own, read as the differential current into the held outputs. An ac run then
    gives the differential output current per volt on each tail line, the switching tail's as the real
    part and the cross-coupled tail's as the imaginary part, through sources 90 degrees apart."""
    phase = {"switch": " ac 1", "cross": " ac 1 90"}
    sources = [f"V{line} {line} 0 dc {lines[line]:.6f}{phase.get(line, '')}" for line in LINES]
    deck = ["* BAFRA ring cell noise at one point of the cycle", *includes,
            f"Vdd vdd 0 {vdd}",
            f"Xcell inp inn outp outn {' '.join(LINES)} vdd 0 ring_cell",
            *sources,
            f"Vinp inp 0 {levels['p1']:.5f}", f"Vinn inn 0 {levels['n1']:.5f}",
            f"Voutp outp 0 {levels['p2']:.5f}", f"Voutn outn 0 {levels['n2']:.5f}",
            "Houtp meterp 0 Voutp 1", "Houtn metern 0 Voutn 1",
            "Iinject outn outp dc 0 ac 1",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "noise v(meterp, metern) iinject dec 5 1k 1g",
            "setplot noise1", "wrdata ring_noise.txt inoise_spectrum",
            "alter @iinject[acmag]=0",
            "ac lin 1 1k 1k",
            "let gain = (v(meterp) - v(metern)) / 2",
            "let switch_gain = real(gain)", "let cross_gain = imag(gain)",
            'echo "$&switch_gain $&cross_gain" > ring_gain.txt',
            f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def read_numbers(path, count):
    words = Path(path).read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path} holds {words}, not {count} numbers")
    return values


def stage_sum(grid, values):
    """Sum over the four stages of a per-stage quantity on a uniform grid of the cycle, each stage an
    eighth of a cycle behind the one before."""
    points = len(grid)
    if points % (2 * STAGES):
        raise BenchError("the grid must split into eighths of a cycle")
    return sum(np.roll(values, stage * points // (2 * STAGES)) for stage in range(STAGES))


# RUNS

def frequency_estimate(frequencies, band):
    """Frequency of band from log frequency against band through the nearest measured bands."""
    bands = sorted(frequencies)
    if len(bands) == 1:
        return frequencies[bands[0]] * BAND_RATIO ** (band - bands[0])
    logs = np.log([frequencies[known] for known in bands])
    right = int(np.clip(np.searchsorted(bands, band), 1, len(bands) - 1))
    slope = (logs[right] - logs[right - 1]) / (bands[right] - bands[right - 1])
    return float(np.exp(logs[right - 1] + slope * (band - bands[right - 1])))


class Oscillator:
    """Oscillator runs at this corner, each kept by band, control voltage and divide ratio."""

    def __init__(self, includes, folder, vdd, reference, log):
        self.includes, self.folder, self.vdd, self.reference, self.log = includes, folder, vdd, reference, log
        self.points, self.delays, self.swings = {}, {}, {}
        self.estimates = {}
        self.trip = None
        self.step_max = oscillator.STEP_MAX

    def frequencies(self):
        return {band: point.frequency for (band, dv, _), point in self.points.items() if dv == 0.0}

    def at(self, band, dv=0.0, n=JITTER_N, period=None):
        key = (band, dv, n)
        if key in self.points:
            return self.points[key]
        known = self.frequencies() or self.estimates
        if period is None and known:
            period = 1 / frequency_estimate(known, band)
        point = oscillator.measure_band(self.includes, self.folder, self.vdd, band, dv, n, period=period,
                                        trip=self.trip, reference=self.reference, step_max=self.step_max)
        if not point.oscillates:
            raise decks.SimulationError(f"band {band} does not oscillate at dV = {dv:+.2f} V")
        self.trip = point.trip if self.trip is None else self.trip

        # A step that stops one run on "timestep too small" stops most later ones too (at ff, 18 of 21
        # points stopped at 5 ps and ran at 3 ps), so the step that ran caps every later run
        if point.step_cut is not None:
            self.step_max = min(self.step_max, point.step_cut)
        self.points[key] = point
        self.read_waves(key, point)
        self.log(f"band {band}, dV {dv:+.2f} V, N {n}: {point.frequency / 1e9:.4f} GHz, {point.cpu:.1f} CPU s")
        return point

    def read_waves(self, key, point):
        """Divider delay and stage swing from the run just made, whose waves are still in the folder."""
        waves = measure.read_wrdata(self.folder / "oscillator.txt")
        time = waves["time"]
        after = oscillator.clean_from(point, 1 / point.frequency)
        kept = time >= after
        self.swings[key] = float(np.ptp(waves["v(xosc.p1)"][kept]))
        try:
            self.delays[key] = measure.divider_delay(time, waves["v(xosc.p1)"] - waves["v(xosc.n1)"], waves["v(fb)"],
                                                     self.vdd, after)
        except measure.MeasureError as error:
            self.log(f"band {key[0]}, dV {key[1]:+.2f} V, N {key[2]}: no divider delay ({error})")

    def probe(self, band):
        """A first estimate of the band's frequency and the buffers' trip point from a short run.

        The band is run in full only when a bracket needs it, so where the measured bands place it beyond
        every target's bracket, as band 16 at ss and ff, the probe is all it costs.
        """
        frequency, self.trip, cpu, _ = oscillator.probe(self.includes, self.folder, self.vdd, band, 0.0, JITTER_N,
                                                        reference=self.reference)
        if frequency <= 0:
            raise decks.SimulationError(f"band {band} does not oscillate in its probe run")
        self.estimates[band] = frequency
        self.log(f"band {band} probe: {frequency / 1e9:.4f} GHz, {cpu:.1f} CPU s")

    def search(self, target):
        if self.trip is None:
            self.probe(FIRST_BAND)
        while (band := rtl_band(self.frequencies(), target)) is None:
            measured = self.frequencies()
            self.at(next_band(measured or self.estimates, target, () if measured else self.estimates))
        return band

    def divider_delay(self, n):
        """Mean divider delay over the runs at ratio n, or None where none of them showed one."""
        own = [delay for (_, _, ratio), delay in self.delays.items() if ratio == n]
        return float(np.mean(own)) if own else None


def detector_run(includes, folder, vdd, code, log):
    """The detector's delays and held levels, and its window's trip points and delay, from an operating
    point, or from supply ramps where none is found.

    The first run sweeps every fourth lag of the detector bench's sweep and the second the lags left
    between the last clear and the first set one of each sign, so each trip point is the middle of the
    same 2 ps bracket as in the detector bench. A trip point that the sweep does not bracket is left out,
    and the window delay with it.
    """
    plate = commonmode.balance_level(includes, folder, vdd, 0.0)
    coarse = window.coarse_lags()
    for ramp in (False, True):
        text, lags = detector_deck(includes, vdd, code, ramp, plate, window.sweep(coarse))
        try:
            decks.run(text, folder, "detector")
            break
        except decks.SimulationError:
            if ramp:
                raise
    waves = measure.read_wrdata(folder / "detector.txt")
    figures = detector_figures(waves, vdd, lags)
    runs = [(waves, lags)]

    # Fine sweep
    swept = sweep_cycles(lags)
    _, flags = window.cycle_flags(waves, vdd, lags, swept)
    fine = {}
    for sign in (1, -1):
        probes = [(abs(lags[index]), flag) for index, flag in zip(swept, flags) if lags[index] * sign > 0]
        fine[sign] = window.fine_lags(*zip(*probes))
    if fine[1] or fine[-1]:
        text, lags = detector_deck(includes, vdd, code, ramp, plate, window.sweep(fine[1], fine[-1], last=False),
                                   held=False, name="detector_fine")
        decks.run(text, folder, "detector_fine")
        runs.append((measure.read_wrdata(folder / "detector_fine.txt"), lags))
    return figures | window_figures(runs, vdd, log)


def sweep_cycles(lags):
    return [index for index, lag in enumerate(lags) if lag not in (0.0, None)]


def window_figures(runs, vdd, log):
    """Trip points of either sign and the window delay from the sweep runs, each given as (waves, lags).

    The window delay is the latest change of the window level after its cycle's reference edge, of those
    in the first cycle past either trip point and in every zero-lag cycle.
    """
    readings = []
    for waves, lags in runs:
        swept = sweep_cycles(lags)
        inputs, flags = window.cycle_flags(waves, vdd, lags, swept)
        readings += [(abs(lags[index]), math.copysign(1, lags[index]), abs(value), flag)
                     for index, value, flag in zip(swept, inputs, flags)]
    figures, first = {}, {}
    for sign, name in ((1, "trip_up"), (-1, "trip_down")):
        own = sorted((lag, value, flag) for lag, side, value, flag in readings if side == sign)
        log(f"window, feedback {'late' if sign > 0 else 'early'}: "
            + ", ".join(f"{value * 1e12:.1f} ps {'set' if flag else 'clear'}" for _, value, flag in own))
        try:
            figures[name] = window.trip_point([value for _, value, _ in own], [flag for _, _, flag in own])
        except window.WindowError as error:
            log(f"{name}: {error}")
            continue
        first[sign] = next(lag for lag, _, flag in own if flag)
    if len(first) < 2:
        return figures

    delays = []
    for waves, lags in runs:
        changes = [index for index, lag in enumerate(lags) if index > 0 and lag is not None
                   and (lag == 0.0 or math.isclose(abs(lag), first[math.copysign(1, lag)], abs_tol=1e-15))]
        delays += window.change_delays(waves, vdd, lags, changes).values()
    if delays:
        figures["window_delay"] = max(delays)
    return figures


def operating_point_failure(log):
    """The last line of a failed run's log that says ngspice found no operating point, or None."""
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    found = [line.strip() for line in text.splitlines()
             if any(phrase in line.lower() for phrase in oscillator.NO_OPERATING_POINT)]
    return found[-1] if found else None


def unsolved(folder):
    """The codes that pump_codes.txt lists without currents, or the noise run where it lists none."""
    path = Path(folder) / "pump_codes.txt"
    rows = [line.split() for line in path.read_text().splitlines()] if path.exists() else []
    codes = [row[0] for row in rows if len(row) == 1]
    if not codes:
        return "the noise run"
    return ("code " if len(codes) == 1 else "codes ") + ", ".join(codes)


def pump_solve(includes, folder, vdd, held, noise_code, codes, start=None, name="pump"):
    for output in ("pump_codes.txt", "pump_noise.txt"):
        (folder / output).unlink(missing_ok=True)
    decks.run(pump_deck(includes, vdd, held, noise_code, codes, start), folder, name)
    if not (folder / "pump_codes.txt").exists():
        raise BenchError("the pump run wrote no pump_codes.txt")
    rows = [line.split() for line in (folder / "pump_codes.txt").read_text().splitlines() if line.strip()]
    try:
        rows = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise BenchError(f"pump_codes.txt: {error}") from error
    return code_currents(rows, codes), read_spectrum(folder / "pump_noise.txt")


def pump_run(includes, folder, vdd, held, noise_code, codes, log):
    """The pump's currents and noise from its operating point, solved again from the end of a supply ramp
    where ngspice finds none."""
    try:
        return pump_solve(includes, folder, vdd, held, noise_code, codes)
    except decks.SimulationError:
        failure = operating_point_failure(folder / "pump.log")
        if failure is None:
            raise
        log(f"pump: no operating point for {unsolved(folder)} ({failure}), so it is solved again from a supply ramp")
    decks.run(pump_ramp_deck(includes, vdd, held, noise_code), folder, "pump_ramp")
    start = ramp_end(folder / "pump_ramp.txt")
    try:
        return pump_solve(includes, folder, vdd, held, noise_code, codes, start, "pump_ramped")
    except decks.SimulationError as error:
        reason = operating_point_failure(folder / "pump_ramped.log") or str(error)
        raise decks.SimulationError(f"the pump has no operating point for {unsolved(folder)} even from a supply "
                                    f"ramp ({reason})") from error


def isf_run(includes, folder, vdd, band, reference, period, swing, lines, log):
    """Impulse sensitivity over the cycle, the node capacitance and swing, and the waves of the run."""
    charge = KICK_SHARE * NODE_ESTIMATE * swing
    text, kicks, stop = isf_deck(includes, vdd, band, reference, period, charge, lines)
    decks.run(text, folder, "isf")
    waves = measure.read_wrdata(folder / "isf.txt")
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise decks.SimulationError(f"the impulse sensitivity run ended at {time[-1] * 1e9:.2f} ns")
    difference = waves["v(p2)"] - waves["v(n2)"]
    crossings = measure.crossings(time, difference, 0.0, "rise")
    crossings = crossings[crossings > 3 * period]
    shifts, fitted = kick_shifts(crossings, kicks, period)
    phases = kick_phases(crossings, kicks, fitted)
    capacitance = node_capacitance(time, difference, kicks, charge, fitted)
    lead = (time > 3 * period) & (time < kicks[0] - KICK_WIDTH)
    stage_swing = float(np.ptp(waves["v(p2)"][lead]))
    qmax = capacitance * stage_swing
    sensitivity = impulse_sensitivity(shifts, fitted, qmax, charge)
    log("kick phase, ISF: " + ", ".join(f"{phase:.3f} {value:+.3f}" for phase, value in
                                        sorted(zip(phases, sensitivity))))
    return {"phases": phases, "isf": sensitivity, "period": fitted, "capacitance": capacitance,
            "swing": stage_swing, "qmax": qmax, "charge": charge, "waves": waves, "crossings": crossings,
            "first_kick": kicks[0]}


def cycle_levels(isf, count=NOISE_PHASES):
    """Ring node voltages at count evenly spread points of the cycle before the first kick."""
    waves, period = isf["waves"], isf["period"]
    starts = isf["crossings"][isf["crossings"] < isf["first_kick"] - period]
    if len(starts) == 0:
        raise BenchError("no whole cycle before the first kick")
    phases = np.arange(count) / count
    times = starts[-1] + phases * period
    return phases, [{node: float(np.interp(time, waves["time"], waves[f"v({node})"]))
                     for node in ("p1", "n1", "p2", "n2")} for time in times]


LINE_SPECTRA = ("switch", "cross", "difference")


def ring_bias(includes, folder, vdd, band):
    """The ring bias cell's line voltages, and the noise voltage spectra (V^2/Hz) of its two tail lines and
    of their difference, with the bias block's own noise on ibring."""
    for name in LINE_SPECTRA:
        (folder / f"{name}_noise.txt").unlink(missing_ok=True)
    decks.run(ring_bias_deck(includes, vdd, band), folder, "ring_bias")
    lines = dict(zip(LINES, read_numbers(folder / "bias_lines.txt", len(LINES))))
    spectra = {}
    for name in LINE_SPECTRA:
        data = measure.read_wrdata(folder / f"{name}_noise.txt")
        if "frequency" not in data or "onoise_spectrum" not in data:
            raise BenchError(f"{name}_noise.txt holds no frequency or onoise_spectrum")
        spectra[name] = (data["frequency"], data["onoise_spectrum"] ** 2)
    line_correlation(spectra)
    return lines, spectra


def line_correlation(spectra):
    """Real part of the two lines' coherence, Re S_sc / sqrt(S_ss S_cc), at each frequency of the spectra.

    Re S_sc = (S_ss + S_cc - S_diff) / 2. Every spectrum must share one frequency grid, and a coherence
    beyond 1 by more than 1% shows a garbled run."""
    if set(spectra) != set(LINE_SPECTRA):
        raise BenchError(f"the line spectra must be {', '.join(LINE_SPECTRA)}, got {', '.join(spectra)}")
    frequency = np.asarray(spectra["switch"][0], dtype=float)
    switch, cross, difference = (np.asarray(spectra[name][1], dtype=float) for name in LINE_SPECTRA)
    for name in LINE_SPECTRA:
        other = np.asarray(spectra[name][0], dtype=float)
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-6):
            raise BenchError(f"the {name} spectrum is not on the switch line's frequencies")
    values = np.concatenate([switch, cross, difference])
    if len(frequency) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("the line spectra must hold positive, finite noise")
    coherence = (switch + cross - difference) / (2 * np.sqrt(switch * cross))
    if np.any(np.abs(coherence) > 1.01):
        raise BenchError(f"the lines' coherence reaches {np.abs(coherence).max():.3f}, beyond 1")
    return np.clip(coherence, -1.0, 1.0)


def line_psd(spectra, switch_weight, cross_weight, offset=None):
    """Mean over the weights of the noise PSD of switch_weight x v(switch) + cross_weight x v(cross).

    The weights are numbers or arrays over the cycle. With offset, each spectrum is interpolated onto
    the offsets; without it the white levels (medians at and above WHITE_FROM) are used. The cross term
    takes Re S_sc from the difference's spectrum, which is exact for real weights."""
    levels = []
    for name in LINE_SPECTRA:
        frequency, psd = spectra[name]
        if offset is None:
            levels.append(float(np.median(psd[frequency >= WHITE_FROM])))
        else:
            levels.append(on_offsets(frequency, psd, offset))
    switch, cross, difference = levels
    switch_weight = np.atleast_1d(np.asarray(switch_weight, dtype=float))
    cross_weight = np.atleast_1d(np.asarray(cross_weight, dtype=float))
    if switch_weight.shape != cross_weight.shape:
        raise BenchError("the two lines' weights must have one shape")
    squares = [float(np.mean(switch_weight ** 2)), float(np.mean(cross_weight ** 2)),
               float(np.mean(switch_weight * cross_weight))]
    psd = squares[0] * switch + squares[1] * cross + squares[2] * (switch + cross - difference)
    return np.clip(psd, 0.0, None)


def ring_noise(includes, folder, vdd, lines, spectra, isf, log):
    """The cell's own noise current (white PSD and flicker coefficient) and each tail line's gain to the
    output current at points over the cycle."""
    phases, levels = cycle_levels(isf)
    white, flicker, gains = [], [], []
    for phase, level in zip(phases, levels):
        decks.run(ring_noise_deck(includes, vdd, lines, level), folder, "ring_noise")
        point = white_and_flicker(*read_spectrum(folder / "ring_noise.txt"))
        white.append(point[0])
        flicker.append(point[1])
        gains.append(read_numbers(folder / "ring_gain.txt", 2))
        log(f"ring noise at phase {phase:.3f}: white {point[0]:.4g} A^2/Hz, flicker {point[1]:.4g} A^2, "
            f"tail line gains {gains[-1][0]:.4g} and {gains[-1][1]:.4g} A/V")
    return {"phases": phases, "white": np.array(white), "flicker": np.array(flicker),
            "gains": np.array(gains), "spectra": spectra, "lines": lines}


def line_sensitivities(isf, noise, grid):
    """Effective ISF of each tail line on the grid: the sum over the four stages of the ISF times the
    line's gain at each stage's point of the cycle, since one line feeds every cell at once."""
    sensitivity = periodic_interp(isf["phases"], isf["isf"], grid)
    return [stage_sum(grid, sensitivity * periodic_interp(noise["phases"], noise["gains"][:, column], grid))
            for column in range(2)]


def lines_ssb(offset, switch, cross, spectra, qmax):
    """L (1/Hz) of the two tail lines together, from their effective ISFs over the cycle.

    Both lines come from one cell, so their noise is correlated, and the ring weights each by an ISF of
    its own that varies over the cycle. One .noise of a weighted sum would be exact for one pair of
    weights only, while this sum needs one pair for the means and another at every phase. The spectra of
    both lines and of their difference give Re S_sc, which is all that real weights need, so every pair
    is exact. The means take the lines' baseband noise. What varies about them takes the white levels,
    with the cross-spectrum there taken as real, as the white levels themselves are."""
    unit = jitter.isf_phase_noise(offset, 1.0, 1.0, qmax, 1)
    means = float(np.mean(switch)), float(np.mean(cross))
    baseband = line_psd(spectra, means[0], means[1], offset)
    upconverted = line_psd(spectra, switch - means[0], cross - means[1])
    return unit * (baseband + upconverted)


def ring_ssb(offset, isf, noise, grid_points=400):
    """Free-running L (1/Hz) of the ring in two parts, the cells' own noise and the two tail lines, and
    each line's L as if it were alone.

    Each cell's own noise is taken as uncorrelated between cells: white through the rms of the ISF
    weighted by the noise over the cycle, flicker through its mean."""
    periodic_mean(isf["phases"], isf["isf"])
    grid = np.arange(grid_points) / grid_points
    sensitivity = periodic_interp(isf["phases"], isf["isf"], grid)
    white = periodic_interp(noise["phases"], noise["white"], grid)
    flicker = periodic_interp(noise["phases"], noise["flicker"], grid)
    white_mean, flicker_mean = float(np.mean(white)), float(np.mean(flicker))
    own_rms = math.sqrt(np.mean(sensitivity ** 2 * white / white_mean))
    own_dc = float(np.mean(sensitivity * np.sqrt(flicker / flicker_mean))) if flicker_mean > 0 else 0.0
    switch, cross = line_sensitivities(isf, noise, grid)
    spectra, qmax = noise["spectra"], isf["qmax"]
    parts = {"own": oscillator_ssb(offset, own_rms, own_dc, white_mean, flicker_mean, qmax),
             "lines": lines_ssb(offset, switch, cross, spectra, qmax)}
    alone = {"switch": lines_ssb(offset, switch, 0 * cross, spectra, qmax),
             "cross": lines_ssb(offset, 0 * switch, cross, spectra, qmax)}
    figures = {"isf_rms_effective": own_rms, "isf_dc_effective": own_dc,
               "switch_line_isf_mean": float(np.mean(switch)), "cross_line_isf_mean": float(np.mean(cross)),
               "ring_white_a2_per_hz": white_mean, "ring_flicker_a2": flicker_mean}
    return parts, alone, figures


def write_noise(path, estimate):
    """The noise estimate's output phase PSD of every source (rad^2/Hz) against offset, for the plots."""
    names = list(estimate.sources)
    with open(path, "w") as handle:
        handle.write(f"# carrier_hz {estimate.carrier:.9g}\n")
        handle.write(" ".join(["offset_hz", *names]) + "\n")
        for index, offset in enumerate(estimate.offset):
            handle.write(" ".join(f"{value:.6e}" for value in [offset, *(estimate.sources[name][index] for name in names)]) + "\n")


def corner_process(corner):
    if corner:
        return decks.corner_settings(corner)["process"]
    return os.environ["SIGNOFF_PROCESS"]


def corner_temperature(corner):
    if corner:
        return float(decks.corner_settings(corner)["temp"])
    return float(os.environ["SIGNOFF_TEMP"])


def main():
    parser = decks.bench_arguments(__doc__)
    corner = parser.parse_args().corner
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "model")
    if stand_ins:
        parser.error("the model bench takes no stand-ins")
    scales = decks.corner_scales(corner)
    temperature = corner_temperature(corner)
    notes = open(folder / "model_notes.txt", "w")

    def log(text):
        print(text, file=notes, flush=True)

    def left_out(text):
        log(text)
        print(text, file=sys.stderr, flush=True)

    figures = {}

    # BANDS AND GAINS
    reference = oscillator.reference(includes, folder, vdd)
    ring = Oscillator(includes, folder, vdd, reference, log)
    picks, gains = {}, {}
    for n in RATIOS:
        picks[n] = ring.search(n * FREF)
    # Plan the forced points from the last band's ratios to its dV = 0 frequency. A period more than 20%
    # off its estimate costs the run again.
    shares = {-FORCE_DV: 1 - FORCED_SPAN, FORCE_DV: 1 + FORCED_SPAN}
    for n in RATIOS:
        middle = ring.at(picks[n]).frequency
        forced = {dv: ring.at(picks[n], dv, n, 1 / (middle * shares[dv])) for dv in shares}
        shares = {dv: point.frequency / middle for dv, point in forced.items()}
        gains[n] = gain(forced[-FORCE_DV].frequency, forced[FORCE_DV].frequency)

    # DETECTOR AND PUMP
    codes = {n: trim.code(n, gains[n]) for n in RATIOS}
    detector = detector_run(includes, folder, vdd, codes[JITTER_N], log)
    currents, (pump_frequency, pump_psd) = pump_run(includes, folder, vdd, detector["held"], codes[JITTER_N],
                                                    pump_codes(codes.values()), log)

    # RING NOISE
    band = picks[JITTER_N]
    lines, spectra = ring_bias(includes, folder, vdd, band)
    isf = isf_run(includes, folder, vdd, band, reference, 1 / ring.at(band).frequency,
                  ring.swings[(band, 0.0, JITTER_N)], lines, log)
    noise = ring_noise(includes, folder, vdd, lines, spectra, isf, log)

    # LOCK RANGE
    # The loop runs on the ring's local gain wherever it locks, and the reach check admits any lock voltage
    # between the band's floor and ceiling, so every N is judged at both ends and at its calibrated point.
    reaches = {}
    for n in RATIOS:
        middle = ring.at(picks[n]).frequency

        def measure(voltages, n=n, middle=middle):
            return [ring.at(picks[n]).frequency if dv == 0.0 else
                    ring.at(picks[n], dv, n, 1 / (middle + dv * gains[n])).frequency
                    for dv in voltages]

        # The calibrated point is measured where it falls only at the jitter's N, which needs its gain exactly
        try:
            reaches[n] = reach.survey(measure, n * FREF, refine=reach.POINTS if n == JITTER_N else ("low", "high"))
        except reach.ReachError as error:
            left_out(f"N = {n}: no lock range ({error})")

    # MODEL
    loop_filter = Filter.nominal(*scales)
    loops = {}
    for n in RATIOS:
        figures |= {f"band_n{n}": picks[n], f"f0_n{n}_ghz": ring.at(picks[n]).frequency / 1e9,
                    f"gain_n{n}_ghz_per_v": gains[n] / 1e9, f"code_n{n}": codes[n],
                    f"icp_n{n}_ua": currents[codes[n]] * 1e6}
        divider = ring.divider_delay(n)
        if divider is None:
            left_out(f"N = {n}: no run at this ratio showed a divider delay, so its bandwidths and margins "
                     "are not given")
            continue
        figures[f"divider_delay_n{n}_ps"] = divider * 1e12
        if n not in reaches:
            continue
        curve, points = reaches[n]
        for name, dv in points.items():
            try:
                local = curve.slope(dv)
                point = Loop(currents[codes[n]], local, n, loop_filter, delay=divider + detector["ref_up"],
                             fref=FREF)
                unity, margin = point.crossover()
            except ValueError as error:
                left_out(f"N = {n} at its {name} point: no crossover ({error})")
                continue
            figures |= {f"dv_n{n}_{name}_mv": dv * 1e3, f"local_gain_n{n}_{name}_ghz_per_v": local / 1e9,
                        f"bw_n{n}_{name}_mhz": unity / 1e6, f"pm_n{n}_{name}_deg": margin}
            if name == "lock":
                loops[n] = point
    keys = [f"n{n}_{name}" for n in RATIOS for name in reach.POINTS]
    if all(f"bw_{key}_mhz" in figures for key in keys):
        bandwidths = [figures[f"bw_{key}_mhz"] for key in keys]
        figures |= {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths),
                    "pm_min_deg": min(figures[f"pm_{key}_deg"] for key in keys)}
    else:
        left_out("bw_min_mhz, bw_max_mhz and pm_min_deg are not given, since "
                 + ", ".join(key for key in keys if f"bw_{key}_mhz" not in figures) + " has no crossover")
    figures |= {"detector_delay_ps": detector["ref_up"] * 1e12, "fb_dn_delay_ps": detector["fb_down"] * 1e12,
                "icp_code1_ua": currents[1] * 1e6, "icp_code63_ua": currents[63] * 1e6}

    # NOISE ESTIMATE
    offsets = jitter.offsets()
    parts, alone, ring_figures = ring_ssb(offsets, isf, noise)
    oscillator_total = sum(parts.values())
    megahertz = int(np.argmin(np.abs(offsets - 1e6)))
    isf_rms = math.sqrt(periodic_mean(isf["phases"], isf["isf"] ** 2))
    isf_dc = periodic_mean(isf["phases"], isf["isf"])
    duty = detector["up_width"] * FREF
    estimate = None
    if JITTER_N in loops:
        estimate = jitter.estimate(loops[JITTER_N], lambda offset: sum(ring_ssb(offset, isf, noise)[0].values()),
                                   lambda offset: on_offsets(pump_frequency, pump_psd, offset) * duty,
                                   temperature=temperature, offset=offsets)
    else:
        left_out(f"jitter_ps and its parts are not given, since N = {JITTER_N} has no loop")
    figures |= ring_figures | {
        "isf_rms": isf_rms, "isf_dc": isf_dc, "node_cap_ff": isf["capacitance"] * 1e15,
        "stage_swing_v": isf["swing"], "qmax_fc": isf["qmax"] * 1e15,
        "ring_l_1mhz_dbc": float(jitter.dbc(oscillator_total[megahertz])),
        "pump_on_a2_per_hz": float(on_offsets(pump_frequency, pump_psd, np.array([1e6]))[0]),
        "pump_duty": duty}
    if estimate is not None:
        figures["jitter_ps"] = estimate.jitter() * 1e12
    figures |= {f"ring_l_1mhz_{part}_dbc": float(jitter.dbc(ssb[megahertz])) for part, ssb in (parts | alone).items()}
    coherence = line_correlation(spectra)
    figures["line_coherence_1mhz"] = float(np.interp(6.0, np.log10(spectra["switch"][0]), coherence))
    if estimate is not None:
        figures |= {f"jitter_{source}_ps": estimate.jitter(source) * 1e12 for source in estimate.sources}
        write_noise(folder / "noise.txt", estimate)
    else:
        (folder / "noise.txt").unlink(missing_ok=True)

    # LOCK TIME
    filter_settling = settling.filter_settling(includes, folder)
    try:
        bias_settling = settling.bias_run(includes, folder, vdd)
    except settling.SettlingError as error:
        left_out(f"bias_settle_ns is not given: {error}")
        bias_settling = None
    inputs = lock_inputs(detector, filter_settling, bias_settling)
    params = logic_parameters(lock_parameters(ring.frequencies(), picks, gains, currents), inputs, scales)
    figures |= {name: params[key] for key, name in LOCK_FIGURES.items() if key in params}
    if missing := unmeasured(params):
        left_out(f"lock_us is not given, since {', '.join(LOCK_FIGURES.get(key, key) for key in missing)} "
                 "were not measured")
    else:
        figures["lock_us"] = lock_time_us(params, RATIOS, corner_process(corner), folder)
    figures["oscillator_runs"] = len(ring.points)
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, measure.MeasureError) as error:
        sys.exit(f"model bench stopped: {error}")
