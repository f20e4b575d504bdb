#!/usr/bin/env python3
"""Oscillator bench: every band at dV = -0.25 and +0.25 V with the buffers, taps and divider loaded,
and the ring's common-mode rejection at N = 8."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, measure, oscillator, trim  # noqa: E402

EDGE_DV = 0.25
N = 8
TARGET = N * trim.FREF
WORKERS = 2
FIRST_RATIO = 1.05        # band-to-band frequency step assumed before two bands are known
TRIM_N = range(6, 11)
COMMON_MODE_SHIFT = 0.05  # V on both control lines
GAIN_STEP = 0.02          # V of dV either side of the common-mode point


def sweep(includes, place, vdd, dv, stand_ins, reference=None):
    """Every band at one control voltage, one run each, planned from the period of the band below.

    A run of its own for every point costs an operating point each time, but a band or control step
    inside one run takes 2 to 4 ns to settle and upsets the divider clock. Band 0 starts from a probe
    run, which also gives the buffers' trip point for every later start.
    """
    results, period, ratio, trip, first_edge = [], None, FIRST_RATIO, None, None
    for band in range(oscillator.BANDS):
        point = oscillator.measure_band(includes, place, vdd, band, dv, N, stand_ins,
                                        period=period / ratio if period else None, trip=trip, reference=reference,
                                        first_edge=first_edge, gmin_first=True)
        trip = point.trip if point.trip is not None else trip

        # fb's first edge moves earlier as the bands speed up, so the band below gives a safe estimate
        if point.feedback is not None and len(point.feedback) and not point.ramped:
            first_edge = float(point.feedback[0])
        if point.oscillates:
            if results and results[-1].oscillates:
                ratio = max(1.0, point.frequency / results[-1].frequency)
            period = 1 / point.frequency
        results.append(point)
    return results


# BAND FIGURES

def overlap_pct(lower, upper):
    """Overlap of band lower's top with band upper's bottom, as a share of the frequency where they meet."""
    meet = (lower.frequency + upper.frequency) / 2
    return 100.0 * (lower.frequency - upper.frequency) / meet


def band_overlaps(low, high, working):
    """Overlap of every adjacent pair of bands, None where either band of the pair stops."""
    return [overlap_pct(high[band], low[band + 1]) if working[band] and working[band + 1] else None
            for band in range(len(working) - 1)]


def overlap_figures(overlaps):
    # A pair with a stopped band has no overlap, so overlap_pct is left out and its row fails as unmeasured
    broken = sum(overlap is None for overlap in overlaps)
    figures = {"overlap_broken_pairs": broken}
    if overlaps and not broken:
        worst = min(overlaps)
        figures["overlap_pct"] = worst
        figures["overlap_worst_band"] = overlaps.index(worst)
    return figures


def first_failure(low, high, field):
    """Lowest band whose division is not confirmed at both ends, None when every band passes."""
    for band in range(oscillator.BANDS):
        if getattr(low[band], field) is not True or getattr(high[band], field) is not True:
            return band
    return None


def divider_figures(low, high):
    figures = {}
    for name, field in (("divider", "divided"), ("count", "counted")):
        band = first_failure(low, high, field)
        figures[f"{name}_ok"] = int(band is None)
        if band is not None:
            figures[f"{name}_fail_band"] = band
    return figures


def trim_codes(low, high, working):
    """Band and unrounded pump code at each N, from the bands that trim.band_for would pick."""
    bands = [(band, low[band].frequency, high[band].frequency) for band in range(oscillator.BANDS) if working[band]]
    picks = {}
    for n in TRIM_N:
        chosen = trim.band_for(n * trim.FREF, bands)
        if chosen is None:
            picks[n] = None
            continue
        band, f_low, f_high = chosen
        picks[n] = (band, trim.ideal_code(n, (f_high - f_low) / (2 * EDGE_DV)))
    return picks


def trim_figures(picks):
    """Band and code of every N that has a band, and the code range only when every N has one."""
    figures = {}
    for n, pick in picks.items():
        if pick:
            figures[f"trim_n{n}_band"], figures[f"trim_n{n}_code"] = pick
    codes = [pick[1] for pick in picks.values() if pick]
    figures["trim_unreached"] = len(picks) - len(codes)
    if picks and len(codes) == len(picks):
        figures["trim_code_min"], figures["trim_code_max"] = min(codes), max(codes)
    return figures


# COMMON MODE

def common_mode_point(low, high, working, target=TARGET):
    """Band for target as trim.band_for picks it, and dV on the straight line between that band's two ends."""
    bands = [(band, low[band].frequency, high[band].frequency) for band in range(len(working)) if working[band]]
    chosen = trim.band_for(target, bands)
    if chosen is None or chosen[2] <= chosen[1]:
        return None
    band, f_low, f_high = chosen
    return band, -EDGE_DV + 2 * EDGE_DV * (target - f_low) / (f_high - f_low)


def refined_dv(f_low, line_dv, f_line, f_high, target=TARGET):
    """dV for target on the parabola through the band's two ends and a run at line_dv.

    The tuning curve bows, so the straight line between the ends can miss the target by several
    percent (at tt, band 11 runs at 2.92 GHz on the line's 3.2 GHz point).
    """
    if abs(line_dv) >= EDGE_DV:
        return line_dv
    curve = np.polyfit([-EDGE_DV, line_dv, EDGE_DV], [f_low, f_line, f_high], 2)
    curve[-1] -= target
    roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12 and abs(root.real) <= EDGE_DV]
    if not roots:
        return line_dv
    return float(min(roots, key=lambda root: abs(root - line_dv)))


def rejection_figures(runs):
    """Common-mode shifts, differential gain and rejection from the named runs at one band.

    runs holds centre, up and down (dV, with the common mode moved by +COMMON_MODE_SHIFT and
    -COMMON_MODE_SHIFT) and lower and upper (dV less and plus GAIN_STEP). Nothing is returned
    when a run stops.
    """
    if not all(run.oscillates for run in runs.values()):
        return {}
    frequency = {name: run.frequency for name, run in runs.items()}
    shift_up = frequency["up"] - frequency["centre"]
    shift_down = frequency["down"] - frequency["centre"]
    gain = (frequency["upper"] - frequency["lower"]) / (2 * GAIN_STEP)
    figures = {"cm_centre_ghz": frequency["centre"] / 1e9, "cm_shift_up_mhz": shift_up / 1e6,
               "cm_shift_down_mhz": shift_down / 1e6, "diff_gain_mhz_per_v": gain / 1e6}
    common_gain = max(abs(shift_up), abs(shift_down)) / COMMON_MODE_SHIFT
    if gain > 0 and common_gain > 0:
        figures["cm_rejection_db"] = 20 * math.log10(gain / common_gain)
    return figures


def common_mode(includes, places, vdd, stand_ins, reference, low, high, working):
    """A run on the straight line for TARGET, then five runs at the refined dV on the two worker folders."""
    point = common_mode_point(low, high, working)
    if point is None:
        print(f"common mode: no working band reaches {TARGET / 1e9:g} GHz", file=sys.stderr)
        return {}
    band, line_dv = point
    figures = {"cm_band": band, "cm_line_dv_v": line_dv}

    # Every run takes the same period estimate, so the same time step, and the buffers start from
    # the sweep's own trip point. Errors of the step then cancel in the differences.
    trip = low[band].trip if low[band].trip is not None else high[band].trip

    # A step that stopped a sweep run at this band stops these runs too (at ff, all six at 5 ps), so
    # they start from the shorter step that ran there
    step_max = min([oscillator.STEP_MAX] + [end.step_cut for end in (low[band], high[band]) if end.step_cut])

    def run(place, dv, shift=0.0):
        return oscillator.measure_band(includes, place, vdd, band, dv, N, stand_ins, period=1 / TARGET, trip=trip,
                                       reference=reference, common_mode=shift, gmin_first=True, step_max=step_max)

    # These figures are for information, so a failed run leaves them out and the bench goes on
    try:
        line = run(places[0], line_dv)
        if not line.oscillates:
            print("common mode: no oscillation on the straight-line dV", file=sys.stderr)
            return figures
        figures["cm_line_ghz"] = line.frequency / 1e9
        dv = refined_dv(low[band].frequency, line_dv, line.frequency, high[band].frequency)
        figures["cm_dv_v"] = dv

        settings = {"centre": (dv, 0.0), "up": (dv, COMMON_MODE_SHIFT), "down": (dv, -COMMON_MODE_SHIFT),
                    "lower": (dv - GAIN_STEP, 0.0), "upper": (dv + GAIN_STEP, 0.0)}
        names = list(settings)
        shares = [names[index::WORKERS] for index in range(WORKERS)]

        def work(place, share):
            return [run(place, *settings[name]) for name in share]

        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(work, places, shares))
    except (decks.SimulationError, measure.MeasureError) as error:
        print(f"common mode: {error}", file=sys.stderr)
        return figures
    runs = {name: run for share, result in zip(shares, results) for name, run in zip(share, result)}
    stopped = [name for name, run in runs.items() if not run.oscillates]
    if stopped:
        print("common mode: no oscillation in run " + ", ".join(stopped), file=sys.stderr)
    figures.update(rejection_figures(runs))
    return figures


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "vco")

    # The bias block is measured once, and bench sources at its ring current and vbn feed every run.
    # This leaves its 164 transistors out of the 64 transients.
    reference = None if stand_ins else oscillator.reference(includes, folder, vdd)

    # Each worker keeps its own folder, since a run writes fixed file names
    places = [folder / f"worker{dv:+.2f}" for dv in (-EDGE_DV, EDGE_DV)]
    for place in places:
        place.mkdir(exist_ok=True)

    def work(place, dv):
        return sweep(includes, place, vdd, dv, stand_ins, reference)

    with ThreadPoolExecutor(WORKERS) as pool:
        low, high = pool.map(work, places, (-EDGE_DV, EDGE_DV))
    working = [low[band].oscillates and high[band].oscillates for band in range(oscillator.BANDS)]

    figures = {}
    if reference:
        figures["ring_current_ua"] = reference.ring_current * 1e6
        figures["vbn_v"] = reference.vbn
    for band in range(oscillator.BANDS):
        if low[band].oscillates:
            figures[f"b{band:02d}_low_ghz"] = low[band].frequency / 1e9
        if high[band].oscillates:
            figures[f"b{band:02d}_high_ghz"] = high[band].frequency / 1e9
        figures[f"b{band:02d}_oscillates"] = int(working[band])
        if working[band]:
            centre = (low[band].frequency + high[band].frequency) / 2
            gain = (high[band].frequency - low[band].frequency) / (2 * EDGE_DV)
            figures[f"b{band:02d}_span_pct"] = 100.0 * (high[band].frequency - low[band].frequency) / centre
            figures[f"b{band:02d}_gain_ghz_per_v"] = gain / 1e9
            figures[f"b{band:02d}_gain_per_v"] = gain / centre

    lows = [point.frequency for point, good in zip(low, working) if good]
    highs = [point.frequency for point, good in zip(high, working) if good]

    # An end band that stops leaves its range figure unprinted, so its row fails as unmeasured
    figures["bands_working"] = sum(working)
    if working[0]:
        figures["fmin_ghz"] = min(lows) / 1e9
    if working[-1]:
        figures["fmax_ghz"] = max(highs) / 1e9
    figures.update(overlap_figures(band_overlaps(low, high, working)))

    # DIVIDER
    # A run too short to hold a whole fb or ckcnt period counts as a failure
    figures.update(divider_figures(low, high))

    # TRIM MARGIN
    figures.update(trim_figures(trim_codes(low, high, working)))

    # COMMON MODE
    figures.update(common_mode(includes, places, vdd, stand_ins, reference, low, high, working))

    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
