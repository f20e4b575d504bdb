#!/usr/bin/env python3
"""Quadrature bench: spacing of ck0, ck90, ck180 and ck270 at 3.2 GHz over fixed threshold-offset seeds."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, mismatch, oscillator, quadrature  # noqa: E402

TARGET = 3.2e9
SEEDS = range(1, 21)
WORKERS = 2

# Band search: short runs, frequency only
SEARCH_SETTLE, SEARCH_STOP, SEARCH_STEP = 1.5e-9, 3.5e-9, 5e-12
TRIAL_DV = 0.1

# Spacing runs: a short settle, then eight periods. At 50 steps a period (6.25 ps) trap integration
# stopped with "timestep too small" in the bias core at tt, so the step is 64 a period.
SETTLE = 2.5e-9
PERIODS = 8
STEPS_PER_PERIOD = 64

# The group shares come from runs with one group's offsets alone, on the first seeds only,
# because a run for every group and every seed would not fit the CPU budget.
GROUP_SEEDS = range(1, 3)


def search(includes, folder, vdd, log):
    """Band nearest the target at dV = 0, then dV by linear interpolation from one more run."""
    found = {}

    def at(band, dv=0.0):
        if (band, dv) not in found:
            try:
                frequency, _, _ = quadrature.measure_run(includes, folder, vdd, band, dv, SEARCH_SETTLE,
                                                         SEARCH_STOP, SEARCH_STEP, name="search")
            except decks.SimulationError as error:
                if "does not swing" not in str(error):
                    raise
                frequency = 0.0
            found[(band, dv)] = frequency
            log(f"band {band} at dV = {dv:+.3f} V: {frequency / 1e9:.4f} GHz")
        return found[(band, dv)]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if 0 < at(trial) <= TARGET:
            band = trial
    if band < oscillator.BANDS - 1 and at(band + 1) > 0:
        if abs(at(band + 1) - TARGET) < abs(at(band) - TARGET):
            band += 1
    if at(band) == 0:
        raise decks.SimulationError(f"band {band} does not oscillate at dV = 0")

    trial = TRIAL_DV if at(band) < TARGET else -TRIAL_DV
    gain = (at(band, trial) - at(band)) / trial
    if gain <= 0:
        raise decks.SimulationError(f"band {band} has a gain of {gain:.3g} Hz/V")
    dv = float(np.clip((TARGET - at(band)) / gain, -0.25, 0.25))
    log(f"chosen: band {band}, dV {dv * 1e3:+.1f} mV, gain {gain / 1e9:.3f} GHz/V")
    return band, dv


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "quad")
    if stand_ins:
        parser.error("the quad bench needs the transistor ring and buffers")
    notes = open(folder / "quad_notes.txt", "w")

    def log(text):
        print(text, file=notes, flush=True)

    band, dv = search(includes, folder, vdd, log)
    period = 1.0 / TARGET
    step = period / STEPS_PER_PERIOD
    stop = SETTLE + PERIODS * period

    # Every transistor of the oscillator and the bias block draws its own offset
    cells = mismatch.subcircuits(mismatch.netlist_files(includes))
    devices = mismatch.transistors(cells, quadrature.top_lines(vdd))
    members = quadrature.groups(devices)
    log(f"{len(devices)} transistors: " + ", ".join(f"{group} {len(names)}" for group, names in members.items()))

    jobs = [("matched", {})]
    for seed in SEEDS:
        jobs.append((f"seed{seed}", mismatch.offsets(devices, seed)))
    for group, names in members.items():
        for seed in GROUP_SEEDS:
            drawn = mismatch.offsets(names, seed)
            jobs.append((f"{group}{seed}", drawn))

    def work(job):
        name, values = job
        try:
            result = quadrature.measure_run(includes, folder, vdd, band, dv, SETTLE, stop, step,
                                            mismatch.alter_lines(values), name)
        except decks.SimulationError as error:
            log(f"{name}: {error}")
            return name, None
        frequency, degrees, cycles = result
        log(f"{name}: {frequency / 1e9:.4f} GHz, {cycles} cycles, spacings "
            + " ".join(f"{value:.3f}" for value in degrees))
        return name, degrees

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(work, jobs))

    matched = results["matched"]
    if matched is None:
        raise decks.SimulationError("the matched run failed")
    seeded = np.array([results[f"seed{seed}"] for seed in SEEDS if results[f"seed{seed}"] is not None])
    failed = [name for name, degrees in results.items() if degrees is None]

    figures = {"band": band, "dv_mv": dv * 1e3}
    if len(seeded):
        figures["error_deg"] = float(np.max(np.abs(seeded - 90.0)))
    figures["seeds"] = len(seeded)
    labels = ["0_90", "90_180", "180_270", "270_0"]
    for index, label in enumerate(labels):
        if len(seeded):
            figures[f"spacing_{label}_mean_deg"] = float(seeded[:, index].mean())
            figures[f"spacing_{label}_sigma_deg"] = float(seeded[:, index].std(ddof=1)) if len(seeded) > 1 else 0.0
    figures["zero_mismatch_error_deg"] = abs(quadrature.spacing_error(matched))

    # SHARE OF EACH GROUP
    # Each group's variance is the mean square of its spacing shift from the matched run, over the group seeds.
    variance = {}
    for group in members:
        shifts = [results[f"{group}{seed}"] - matched for seed in GROUP_SEEDS if results[f"{group}{seed}"] is not None]
        variance[group] = float(np.mean(np.square(shifts))) if shifts else float("nan")
    total = sum(variance.values())
    for group, value in variance.items():
        figures[f"share_{group}_pct"] = 100.0 * value / total if total > 0 else float("nan")
        figures[f"sigma_{group}_deg"] = float(np.sqrt(value))
    whole = [results[f"seed{seed}"] - matched for seed in GROUP_SEEDS if results[f"seed{seed}"] is not None]
    if whole and total > 0:
        figures["share_sum_over_whole"] = total / float(np.mean(np.square(whole)))

    figures["runs_failed"] = len(failed)
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)
    if failed:
        print("failed runs: " + " ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
