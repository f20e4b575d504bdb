#!/usr/bin/env python3
"""Start-up bench: the supply ramps from 0 V with pd low, and the bias and the ring must start by themselves."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, measure, mismatch, oscillator, settling  # noqa: E402

RAMP = 20e-9
BIAS_STOP = 400e-9
BIAS_STEP = 50e-12
BIAS_AVERAGE = 20e-9
RING_STOP = 32e-9
RING_STEP = 3e-12
RING_WINDOW = 6e-9
BAND = 11
N = 8
SEEDS = range(1, 21)

# Windows around the steady-supply operating point
CURRENT_WINDOW = 0.02
VOLTAGE_WINDOW = 5e-3

# Start kick on the first stage alone, because .ic holds only at time zero
KICK = {"p1": 0.05, "n1": 0.0}


# Vectors of each run, with the bias figures' keys
BIAS_VECTORS = {"i(vcp_meter)": "ibcp", "i(vring_meter)": "ibring", "v(vcm)": "vcm", "v(vbn)": "vbn"}
RING_VECTORS = ["v(ck0)", "i(vring_meter)", "v(vbn)"]


def supply(vdd, ramped):
    return f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd})" if ramped else f"Vdd vdd 0 {vdd}"


def bench_loads(ring):
    return settling.bias_loads("Vpd pdsource 0 0", ring, BAND, N)


# DECKS

def operating_point_analysis(alters=()):
    return [".options rshunt=1e12"], [*alters, "op"], "print"


def transient_analysis(step, stop, waves):
    return ([".options method=trap rshunt=1e12", f".tran {step:.3g} {stop:.4g} 0 {step:.3g} uic"],
            ["set wr_singlescale", "set wr_vecnames", "run"], f"wrdata {waves}")


def deck(title, includes, loads, start, analysis, vectors):
    options, control, output = analysis
    lines = [f"* BAFRA {title}", *includes, *loads, *start, *options,
             ".control", *control, f"{output} {' '.join(vectors)}",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def operating_point(includes, folder, vdd, alters=()):
    """ibcp, ibring, vcm and vbn of the steady-supply operating point."""
    decks.run(deck("bias on a steady supply", includes, [supply(vdd, False), *bench_loads(ring=False)], [],
                   operating_point_analysis(alters), BIAS_VECTORS), folder, "bias_op")
    text = (folder / "bias_op.log").read_text(errors="replace")
    values = {}
    for name, key in BIAS_VECTORS.items():
        found = [line for line in text.splitlines() if line.strip().startswith(name + " =")]
        if not found:
            raise decks.SimulationError(f"{folder / 'bias_op.log'} prints no {name}")
        values[key] = float(found[-1].split("=")[1])
    return values


def bias_after_ramp(includes, folder, vdd):
    decks.run(deck("bias started by a supply ramp", includes, [supply(vdd, True), *bench_loads(ring=False)], [],
                   transient_analysis(BIAS_STEP, BIAS_STOP, "bias_ramp.txt"), BIAS_VECTORS), folder, "bias_ramp")
    waves = measure.read_wrdata(folder / "bias_ramp.txt")
    time = waves["time"]
    if time[-1] < BIAS_STOP * 0.999:
        raise decks.SimulationError(f"the bias ramp run ended at {time[-1] * 1e9:.1f} ns")
    window = time >= BIAS_STOP - BIAS_AVERAGE
    return {key: float(np.mean(waves[name][window])) for name, key in BIAS_VECTORS.items()}


def ring_after_ramp(includes, folder, vdd):
    kick = [f".ic v(xosc.{node})={value}" for node, value in KICK.items()]
    decks.run(deck("oscillator started by a supply ramp", includes, [supply(vdd, True), *bench_loads(ring=True)], kick,
                   transient_analysis(RING_STEP, RING_STOP, "ring_ramp.txt"), RING_VECTORS), folder, "ring_ramp")
    waves = measure.read_wrdata(folder / "ring_ramp.txt")
    time = waves["time"]
    if time[-1] < RING_STOP * 0.999:
        raise decks.SimulationError(f"the ring ramp run ended at {time[-1] * 1e9:.1f} ns")
    window = time >= RING_STOP - RING_WINDOW
    output = waves["v(ck0)"][window]
    edges = measure.crossings(time[window], output, vdd / 2, "rise")
    started = output.max() - output.min() > 0.8 * vdd and len(edges) >= 4
    return {"ring_started": int(started),
            "frequency_ghz": measure.frequency(edges) / 1e9 if started else 0.0,
            "ring_ibring_ua": float(np.mean(waves["i(vring_meter)"][window])) * 1e6,
            "ring_vbn_v": float(np.mean(waves["v(vbn)"][window]))}


def offsets(includes, folder, vdd):
    """ibcp and ibring of the steady-supply operating point with each seed's threshold offsets."""
    cells = mismatch.subcircuits(mismatch.netlist_files(includes))
    names = mismatch.transistors(cells, [settling.BIAS_LINE])
    runs = [operating_point(includes, folder, vdd, mismatch.alter_lines(mismatch.offsets(names, seed)))
            for seed in SEEDS]
    return {key: np.array([run[key] for run in runs]) for key in ("ibcp", "ibring")}, len(names)


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "startup")
    if stand_ins:
        parser.error("the start-up bench runs transistors only")

    reference = operating_point(includes, folder, vdd)
    ramped = bias_after_ramp(includes, folder, vdd)
    figures = {}
    within = []
    for key in ("ibcp", "ibring"):
        figures[f"{key}_ua"] = ramped[key] * 1e6
        figures[f"{key}_op_ua"] = reference[key] * 1e6
        within.append(abs(ramped[key] - reference[key]) <= CURRENT_WINDOW * abs(reference[key]))
    for key in ("vcm", "vbn"):
        figures[f"{key}_v"] = ramped[key]
        figures[f"{key}_op_v"] = reference[key]
        within.append(abs(ramped[key] - reference[key]) <= VOLTAGE_WINDOW)
    figures["bias_started"] = int(all(within))

    figures |= ring_after_ramp(includes, folder, vdd)

    spread, devices = offsets(includes, folder, vdd)
    for key, values in spread.items():
        figures[f"{key}_seed_mean_ua"] = float(np.mean(values)) * 1e6
        figures[f"{key}_seed_sigma_pct"] = 100.0 * float(np.std(values, ddof=1) / np.mean(values))
        figures[f"{key}_seed_worst_pct"] = 100.0 * float(np.max(np.abs(values / np.mean(values) - 1.0)))
    figures["bias_devices"] = devices
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
