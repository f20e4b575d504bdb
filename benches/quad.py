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
SEARCH_SETTLE, SEARCH_STOP, SEARCH_STEP = 1.0e-9, 2.2e-9, 5e-12
TRIAL_DV = 0.1

# Spacing runs: a short settle, then four periods. At 50 steps a period (6.25 ps) trap integration
# stopped with "timestep too small" in the bias core at tt, so the step is 64 a period. Once a run
# has needed a finer step, the later runs start from it.
SETTLE = 1.8e-9
PERIODS = 4
STEPS_PER_PERIOD = 64

# The group shares come from runs with one group's offsets alone, on the first seed only by default,
# because a run for every group and every seed would not fit the CPU budget. --group-seeds takes
# more of them outside CI.
GROUP_SEEDS = 1


def search(includes, folder, vdd, log):
    """Band nearest the target at dV = 0, then dV by linear interpolation from one more run."""
    found = {}

    def at(band, dv=0.0):
        if (band, dv) not in found:
            try:
                frequency, _, _, _ = quadrature.measure_run(includes, folder, vdd, band, dv, SEARCH_SETTLE,
                                                         SEARCH_STOP, SEARCH_STEP, name="search")
            except quadrature.Stopped:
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
    parser.add_argument("--group-seeds", type=int, default=GROUP_SEEDS, help="seeds for the group shares")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds, from 1")
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "quad")
    group_seeds = range(1, parser.parse_args().group_seeds + 1)
    seeds = range(1, parser.parse_args().seeds + 1)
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
    for seed in seeds:
        jobs.append((f"seed{seed}", mismatch.offsets(devices, seed)))
    for group, names in members.items():
        for seed in group_seeds:
            drawn = mismatch.offsets(names, seed)
            jobs.append((f"{group}{seed}", drawn))

    steps = [step]

    def work(job):
        name, values = job
        try:
            result = quadrature.measure_run(includes, folder, vdd, band, dv, SETTLE, stop, min(steps),
                                            mismatch.alter_lines(values), name)
        except quadrature.Stopped as error:
            log(f"{name}: {error}")
            return name, "stopped"
        except decks.SimulationError as error:
            log(f"{name}: {error}")
            return name, None
        frequency, degrees, cycles, used = result
        steps.append(used)
        log(f"{name}: {frequency / 1e9:.4f} GHz, {cycles} cycles at {used * 1e12:.2f} ps, spacings "
            + " ".join(f"{value:.3f}" for value in degrees))
        return name, degrees

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(work, jobs))

    failed = [name for name, degrees in results.items() if degrees is None]
    stopped = [name for name, degrees in results.items() if isinstance(degrees, str)]
    results = {name: degrees for name, degrees in results.items() if name not in failed + stopped}
    matched = results.get("matched")
    if matched is None:
        raise decks.SimulationError("the matched run gave no spacing")
    seeded = np.array([results[f"seed{seed}"] for seed in seeds if f"seed{seed}" in results])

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
    # A group's variance is the mean square of the spacing shift from the matched run when that group
    # alone carries its offsets, over the group seeds. Its share is that variance over the sum for
    # every group, which assumes the shifts add. share_sum_over_whole compares that sum with the
    # whole draw of the same seeds, so a value far from 1 says the shares are rough.
    variance = {}
    for group in members:
        shifts = [results[f"{group}{seed}"] - matched for seed in group_seeds if f"{group}{seed}" in results]
        variance[group] = float(np.mean(np.square(shifts))) if shifts else float("nan")
    total = float(np.nansum(list(variance.values())))
    for group, value in variance.items():
        figures[f"share_{group}_pct"] = 100.0 * value / total if total > 0 else float("nan")
        figures[f"sigma_{group}_deg"] = float(np.sqrt(value))
    whole = [results[f"seed{seed}"] - matched for seed in group_seeds if f"seed{seed}" in results]
    if whole and total > 0:
        figures["share_sum_over_whole"] = total / float(np.mean(np.square(whole)))

    # A seed whose outputs stop or lose their order is a part that fails, so it is left out of seeds
    # and counted here
    figures["seeds_broken"] = sum(name.startswith("seed") for name in stopped)
    figures["group_runs_broken"] = sum(not name.startswith("seed") for name in stopped)
    figures["group_seeds"] = len(group_seeds)
    figures["runs_failed"] = len(failed)
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)
    if failed:
        print("failed runs: " + " ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
