#!/usr/bin/env python3
"""Detector bench: the window flag's trip points for both signs, and the pump's charge per cycle at zero offset."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, measure, offset  # noqa: E402

SETTLE_CYCLES = 2
LAGS = np.arange(6e-12, 60.1e-12, 2e-12)
START_CYCLES = 6  # the ramped supply leaves the bias and line common mode settling
HIGH = 0.5  # window reads set above this share of VDD


def schedule():
    """Settling at zero lag, the feedback lagging in rising steps, then leading in rising steps."""
    return ([0.0] * START_CYCLES + list(LAGS) + [0.0] * SETTLE_CYCLES + list(-LAGS) + [0.0])


def detector_deck(includes, vdd, lags):
    stop = len(lags) * offset.PERIOD
    lines = ["* BAFRA detector: window trip points and pump charge at zero offset",
             *offset.bench_lines(includes, vdd, 30, lags, stop, ramp=True),
             ".options method=trap",
             f".tran {offset.STEP:.3g} {stop:.5g} 0 {offset.MAX_STEP:.3g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "let refd = v(refp) - v(refn)",
             "let fbd = v(fbp) - v(fbn)",
             "wrdata detector.txt refd fbd v(window) i(vlines)",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_point(lags, flags):
    """Midpoint between the largest lag that leaves the flag clear below the first that sets it."""
    lags = np.asarray(lags, dtype=np.float64)
    flags = np.asarray(flags, dtype=bool)
    order = np.argsort(lags)
    lags, flags = lags[order], flags[order]
    if not flags.any():
        raise measure.MeasureError(f"the window never set up to {lags[-1] * 1e12:.1f} ps")
    first = int(np.argmax(flags))
    if first == 0:
        raise measure.MeasureError(f"the window was already set at {lags[0] * 1e12:.1f} ps")
    return (lags[first - 1] + lags[first]) / 2


def figures(folder, vdd, lags):
    waves = measure.read_wrdata(folder / "detector.txt")
    time = waves["time"]
    reference, _ = offset.edge_times(lags)
    if time[-1] < reference[-1]:
        raise decks.SimulationError(f"the detector run ended at {time[-1] * 1e9:.2f} ns")

    # The flag is set at the reset of its own cycle and read half a period after the reference edge
    swept = [index for index, lag in enumerate(lags[:-1]) if lag != 0.0]
    starts = [reference[index] for index in swept]
    inputs = offset.cycle_offsets(measure.crossings(time, waves["refd"]), measure.crossings(time, waves["fbd"]), starts)
    window = np.array([np.interp(reference[index] + offset.PERIOD / 2, time, waves["v(window)"]) for index in swept])
    flags = window > HIGH * vdd
    late = inputs > 0
    zero = reference[START_CYCLES - 1]
    charge = offset.cycle_charges(time, waves["i(vlines)"], [zero])[0]
    return {"trip_up_ps": trip_point(inputs[late], flags[late]) * 1e12,
            "trip_down_ps": trip_point(-inputs[~late], flags[~late]) * 1e12,
            "charge_zero_fc": charge * 1e15}


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "detector")
    if stand_ins:
        parser.error("the detector bench takes no stand-ins")
    lags = schedule()
    decks.run(detector_deck(includes, vdd, lags), folder, "detector")
    results = figures(folder, vdd, lags)
    results["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(results)


if __name__ == "__main__":
    main()
