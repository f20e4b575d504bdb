#!/usr/bin/env python3
"""Oscillator bench: every band at dV = -0.25 and +0.25 V with the buffers, taps and divider loaded."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, oscillator  # noqa: E402

EDGE_DV = 0.25
N = 8
WORKERS = 2
SHORT_SETTLE, SHORT_STOP = 2e-9, 6e-9


def overlap_pct(lower, upper):
    """Overlap of band lower's top with band upper's bottom, as a share of the frequency where they meet."""
    meet = (lower.frequency + upper.frequency) / 2
    return 100.0 * (lower.frequency - upper.frequency) / meet


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "vco")

    # Each worker keeps its own folder, since a run writes fixed file names
    def sweep(worker):
        place = folder / f"worker{worker}"
        place.mkdir(exist_ok=True)
        points = [(band, dv) for band in range(oscillator.BANDS) for dv in (-EDGE_DV, EDGE_DV)][worker::WORKERS]
        return {(band, dv): oscillator.measure_band(includes, place, vdd, band, dv, N, stand_ins, SHORT_SETTLE, SHORT_STOP)
                for band, dv in points}

    with ThreadPoolExecutor(WORKERS) as pool:
        results = {}
        for part in pool.map(sweep, range(WORKERS)):
            results |= part

    # Both dividers must toggle at the top of the top band
    fastest = oscillator.measure_band(includes, folder, vdd, oscillator.BANDS - 1, EDGE_DV, N, stand_ins)

    low = [results[(band, -EDGE_DV)] for band in range(oscillator.BANDS)]
    high = [results[(band, EDGE_DV)] for band in range(oscillator.BANDS)]
    working = [low[band].oscillates and high[band].oscillates for band in range(oscillator.BANDS)]

    figures = {}
    for band in range(oscillator.BANDS):
        figures[f"b{band:02d}_low_ghz"] = low[band].frequency / 1e9
        figures[f"b{band:02d}_high_ghz"] = high[band].frequency / 1e9
        figures[f"b{band:02d}_oscillates"] = int(working[band])
        if working[band]:
            centre = (low[band].frequency + high[band].frequency) / 2
            figures[f"b{band:02d}_span_pct"] = 100.0 * (high[band].frequency - low[band].frequency) / centre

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
    figures["divider_top_ok"] = int(bool(fastest.divided))
    figures["count_top_ok"] = int(bool(fastest.counted))
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
