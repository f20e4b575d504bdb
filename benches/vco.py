#!/usr/bin/env python3
"""Oscillator bench: every band at dV = -0.25 and +0.25 V with the buffers, taps and divider loaded."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, oscillator, trim  # noqa: E402

EDGE_DV = 0.25
N = 8
WORKERS = 2
FIRST_RATIO = 1.05        # band-to-band frequency step assumed before two bands are known
TRIM_N = range(6, 11)
NO_BAND_CODES = (-1.0, 99.0)  # printed when some N has no band, so both trim rows fail


def overlap_pct(lower, upper):
    """Overlap of band lower's top with band upper's bottom, as a share of the frequency where they meet."""
    meet = (lower.frequency + upper.frequency) / 2
    return 100.0 * (lower.frequency - upper.frequency) / meet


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
                                        first_edge=first_edge)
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


def first_failure(low, high, field):
    for band in range(oscillator.BANDS):
        if getattr(low[band], field) is not True or getattr(high[band], field) is not True:
            return band
    return -1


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


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "vco")

    # The bias block is measured once, and bench sources at its ring current and vbn feed every run.
    # This leaves its 164 transistors out of the 64 transients.
    reference = None if stand_ins else oscillator.reference(includes, folder, vdd)

    # Each worker keeps its own folder, since a run writes fixed file names
    def work(dv):
        place = folder / f"worker{dv:+.2f}"
        place.mkdir(exist_ok=True)
        return sweep(includes, place, vdd, dv, stand_ins, reference)

    with ThreadPoolExecutor(WORKERS) as pool:
        low, high = pool.map(work, (-EDGE_DV, EDGE_DV))
    working = [low[band].oscillates and high[band].oscillates for band in range(oscillator.BANDS)]

    figures = {}
    if reference:
        figures["ring_current_ua"] = reference.ring_current * 1e6
        figures["vbn_v"] = reference.vbn
    for band in range(oscillator.BANDS):
        figures[f"b{band:02d}_low_ghz"] = low[band].frequency / 1e9
        figures[f"b{band:02d}_high_ghz"] = high[band].frequency / 1e9
        figures[f"b{band:02d}_oscillates"] = int(working[band])
        if working[band]:
            centre = (low[band].frequency + high[band].frequency) / 2
            gain = (high[band].frequency - low[band].frequency) / (2 * EDGE_DV)
            figures[f"b{band:02d}_span_pct"] = 100.0 * (high[band].frequency - low[band].frequency) / centre
            figures[f"b{band:02d}_gain_ghz_per_v"] = gain / 1e9
            figures[f"b{band:02d}_gain_per_v"] = gain / centre

    # A band that stops at either end breaks the chain, so it counts as no overlap at all
    overlaps = [overlap_pct(high[band], low[band + 1]) if working[band] and working[band + 1] else -100.0
                for band in range(oscillator.BANDS - 1)]
    lows = [point.frequency for point, good in zip(low, working) if good]
    highs = [point.frequency for point, good in zip(high, working) if good]

    # An end band that stops leaves its range figure unprinted, so its row fails as unmeasured
    figures["bands_working"] = sum(working)
    if working[0]:
        figures["fmin_ghz"] = min(lows) / 1e9
    if working[-1]:
        figures["fmax_ghz"] = max(highs) / 1e9
    figures["overlap_pct"] = min(overlaps)
    figures["overlap_worst_band"] = overlaps.index(min(overlaps))

    # DIVIDER
    # A run too short to hold a whole fb or ckcnt period counts as a failure
    divider_band = first_failure(low, high, "divided")
    count_band = first_failure(low, high, "counted")
    figures["divider_ok"] = int(divider_band < 0)
    figures["divider_fail_band"] = divider_band
    figures["count_ok"] = int(count_band < 0)
    figures["count_fail_band"] = count_band

    # TRIM MARGIN
    picks = trim_codes(low, high, working)
    for n, pick in picks.items():
        figures[f"trim_n{n}_band"] = pick[0] if pick else -1
        figures[f"trim_n{n}_code"] = pick[1] if pick else -1
    codes = [pick[1] for pick in picks.values() if pick]
    if len(codes) == len(picks):
        figures["trim_code_min"], figures["trim_code_max"] = min(codes), max(codes)
    else:
        figures["trim_code_min"], figures["trim_code_max"] = NO_BAND_CODES

    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
