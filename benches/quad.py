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

# Steps: 50 a period, never over 5 ps, because longer steps have stopped ngspice in the divider
STEPS_PER_PERIOD = 50
STEP_MAX = 5e-12

# Band search: short runs, frequency only
SEARCH_SETTLE, SEARCH_STOP = 0.6e-9, 1.6e-9
SEARCH_START_BAND = 16
TRIAL_DV = 0.1

# Spacing runs: the buffers start centred on their trip point, and the spacings of a matched run at
# tt come within 0.15 degree of their final values after 1.25 ns. Four periods are then averaged,
# because the divider's load on stage 1 moves each cycle's spacings by up to 0.15 degree.
SETTLE = 1.4e-9
PERIODS = 4

# The group shares come from runs with one group's offsets alone, on the first seed only by default.
# A linear fit of the spacings on the offsets of the 20 seeds cannot stand in for them, because even
# with the parallel units of one position lumped the groups hold about 50 sensitivities against 60
# independent spacings. --group-seeds takes more of them outside CI.
GROUP_SEEDS = 1


def search(includes, folder, vdd, bias, steps, log):
    """Band nearest the target at dV = 0, then dV by linear interpolation from one more run.

    steps holds the step of each run so far; a search run starts from the last and appends its own.
    """
    found = {}
    nodeset = quadrature.operating_point(includes, folder, vdd, SEARCH_START_BAND, 0.0, bias)

    def at(band, dv=0.0):
        if (band, dv) not in found:
            run = ("search", [], SEARCH_SETTLE, SEARCH_STOP, steps[-1])
            result, used = quadrature.session(includes, folder, vdd, band, dv, bias, [run], "search", nodeset)["search"]
            if isinstance(result, decks.SimulationError):
                raise result
            steps.append(used)
            found[(band, dv)] = 0.0 if isinstance(result, quadrature.Stopped) else result[0]
            log(f"band {band} at dV = {dv:+.3f} V: {found[(band, dv)] / 1e9:.4f} GHz")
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

    # The ring's reference current comes from a bench source set to the matched bias block's ibring
    bias = quadrature.reference(includes, folder, vdd, SEARCH_START_BAND, 0.0)
    log(f"bias block: ibring {bias.ibring * 1e6:.3f} uA, vbn {bias.vbn:.4f} V, buffer trip point {bias.trip:.4f} V")

    # Once a run has needed a finer step, the later runs start from it
    period = 1.0 / TARGET
    steps = [min(period / STEPS_PER_PERIOD, STEP_MAX)]
    band, dv = search(includes, folder, vdd, bias, steps, log)
    step = steps[-1]
    stop = SETTLE + PERIODS * period
    nodeset = quadrature.operating_point(includes, folder, vdd, band, dv, bias)

    # Every transistor of the ring, the buffers and the divider draws its own offset
    cells = mismatch.subcircuits(mismatch.netlist_files(includes))
    devices = mismatch.transistors(cells, quadrature.top_lines(vdd))
    members = quadrature.groups(devices)
    log(f"{len(devices)} transistors: " + ", ".join(f"{group} {len(names)}" for group, names in members.items()))

    def alters(drawn):
        return [f"alter {name} delvtrand={drawn.get(name, 0.0):.6g}" for name in devices]

    runs = [("matched", alters({}), SETTLE, stop, step)]
    for seed in seeds:
        runs.append((f"seed{seed}", alters(mismatch.offsets(devices, seed)), SETTLE, stop, step))
    for group, names in members.items():
        for seed in group_seeds:
            runs.append((f"{group}{seed}", alters(mismatch.offsets(names, seed)), SETTLE, stop, step))

    # Each worker runs its share of the runs in one ngspice session
    shares = [runs[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = {}
        for found in pool.map(lambda share: quadrature.session(includes, folder, vdd, band, dv, bias, share[1],
                                                                f"spacing{share[0]}", nodeset), enumerate(shares)):
            outcomes.update(found)

    results, stopped, failed = {}, [], []
    for name, *_ in runs:
        result, used = outcomes[name]
        if isinstance(result, quadrature.Stopped):
            log(f"{name}: {result}")
            stopped.append(name)
        elif isinstance(result, Exception):
            log(f"{name}: {result}")
            failed.append(name)
        else:
            frequency, degrees, cycles = result
            log(f"{name}: {frequency / 1e9:.4f} GHz, {cycles} cycles at {used * 1e12:.2f} ps, spacings "
                + " ".join(f"{value:.3f}" for value in degrees))
            results[name] = degrees
    matched = results.get("matched")
    if matched is None:
        raise decks.SimulationError("the matched run gave no spacing")
    seeded = np.array([results[f"seed{seed}"] for seed in seeds if f"seed{seed}" in results])

    figures = {"band": band, "dv_mv": dv * 1e3, "ibring_ua": bias.ibring * 1e6}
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
