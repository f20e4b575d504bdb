#!/usr/bin/env python3
"""Common-mode bench: the pump and filter pulsing as in lock, the lines' settled mean and its recovery from 50 mV either side."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import commonmode, decks, measure  # noqa: E402

DV = 0.2        # the widest differential voltage the calibration leaves at lock
SHIFT = 0.05
SETTLE_STOP = 0.6e-6
STEP_STOP = 0.7e-6


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, _ = decks.bench_setup(parser, "cm")

    plate = commonmode.balance_level(includes, folder, vdd, DV)
    runs = {"settle": (0.0, SETTLE_STOP), "high": (SHIFT, STEP_STOP), "low": (-SHIFT, STEP_STOP)}

    # Each run keeps its own folder, since a run writes fixed file names
    def work(name):
        shift, stop = runs[name]
        place = folder / name
        place.mkdir(exist_ok=True)
        decks.run(commonmode.deck(includes, vdd, DV, shift, stop, plate), place, "commonmode")
        waves = measure.read_wrdata(place / "commonmode.txt")
        if waves["time"][-1] < stop * 0.999:
            raise decks.SimulationError(f"the {name} run ended at {waves['time'][-1] * 1e9:.1f} ns")
        return commonmode.common_mode(waves)

    with ThreadPoolExecutor(len(runs)) as pool:
        results = dict(zip(runs, pool.map(work, runs)))

    time, mean, plate_wave = results["settle"]
    target = commonmode.settled(time, mean)
    figures = {"start_plate_v": plate,
               "settled_error_mv": target * 1e3,
               "drift_mv_per_us": commonmode.drift(time, mean) * 1e-3,
               "plate_drift_mv_per_us": commonmode.drift(time, plate_wave) * 1e-3}
    settled_plate = commonmode.settled(time, plate_wave)
    for name in ("high", "low"):
        time, mean, plate_wave = results[name]
        figures[f"recovery_{name}_ns"] = commonmode.recovery(time, mean, target) * 1e9
        figures[f"end_error_{name}_mv"] = (commonmode.settled(time, mean) - target) * 1e3
        figures[f"plate_shift_{name}_mv"] = (commonmode.settled(time, plate_wave) - settled_plate) * 1e3
        figures[f"plate_drift_{name}_mv_per_us"] = commonmode.drift(time, plate_wave) * 1e-3
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
