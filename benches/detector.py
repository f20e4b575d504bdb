#!/usr/bin/env python3
"""Detector bench: the window flag's trip points for both signs, and the pump's charge per cycle at zero offset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, measure, offset  # noqa: E402
from bafra.window import LAGS, cycle_flags, trip_point  # noqa: E402

SETTLE_CYCLES = 2
START_CYCLES = 6  # the ramped supply leaves the bias and line common mode settling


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


def figures(folder, vdd, lags):
    waves = measure.read_wrdata(folder / "detector.txt")
    time = waves["time"]
    reference, _ = offset.edge_times(lags)
    if time[-1] < reference[-1]:
        raise decks.SimulationError(f"the detector run ended at {time[-1] * 1e9:.2f} ns")

    swept = [index for index, lag in enumerate(lags[:-1]) if lag != 0.0]
    inputs, flags = cycle_flags(waves, vdd, lags, swept)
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
