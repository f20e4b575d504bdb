#!/usr/bin/env python3
"""Oscillator bench: every band at dV = -0.25 and +0.25 V with the buffers, taps and divider loaded."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, oscillator  # noqa: E402

EDGE_DV = 0.25
N = 8


def overlap_pct(lower, upper):
    """Overlap of band lower's top with band upper's bottom, as a share of the frequency where they meet."""
    meet = (lower.frequency + upper.frequency) / 2
    return 100.0 * (lower.frequency - upper.frequency) / meet


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "vco")
    start = "ring" not in stand_ins

    low, high = [], []
    for band in range(oscillator.BANDS):
        low.append(oscillator.measure_band(includes, folder, vdd, band, -EDGE_DV, N, start))
        high.append(oscillator.measure_band(includes, folder, vdd, band, +EDGE_DV, N, start))

    figures = {}
    working = [low[band].oscillates and high[band].oscillates and low[band].divided and high[band].divided
               for band in range(oscillator.BANDS)]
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
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
