#!/usr/bin/env python3
"""Loop bench: the whole transistor loop at N = 8, preset from its own oscillator runs, with a 50 ps reference step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, measure, oscillator  # noqa: E402

N = 8
FREF = 400e6
TARGET = N * FREF
SETTLE = 200e-9
STOP = 500e-9
STEP_DELAY = 50e-12
STEP = 5e-12
LOCK_CYCLES = 40
FORCE_DV = 0.2
NOMINAL_CODE = 30
NOMINAL_GAIN = 0.36 * TARGET  # Hz/V that the nominal pump code is set for


def search_band(includes, folder, vdd, log, stand_ins):
    """Binary search for the highest band at or below the target at dV = 0, then keep the nearer neighbour."""
    results = {}

    def at(band):
        if band not in results:
            results[band] = oscillator.measure_band(includes, folder, vdd, band, 0.0, N, stand_ins)
            log(f"band {band}: {results[band].frequency / 1e9:.4f} GHz at dV = 0")
        return results[band]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if at(trial).oscillates and at(trial).frequency <= TARGET:
            band = trial
    if band < oscillator.BANDS - 1 and at(band + 1).oscillates:
        if abs(at(band + 1).frequency - TARGET) < abs(at(band).frequency - TARGET):
            band += 1
    return band, results


def preset(includes, folder, vdd, log, stand_ins):
    band, results = search_band(includes, folder, vdd, log, stand_ins)
    low = oscillator.measure_band(includes, folder, vdd, band, -FORCE_DV, N, stand_ins)
    high = oscillator.measure_band(includes, folder, vdd, band, FORCE_DV, N, stand_ins)
    middle = results[band]
    for point in (low, middle, high):
        if not point.oscillates:
            raise decks.SimulationError(f"band {band} does not oscillate at dV = {point.dv:+.2f} V")
    gain = (high.frequency - low.frequency) / (2 * FORCE_DV)
    if gain <= 0:
        raise decks.SimulationError(f"band {band} has a gain of {gain:.3g} Hz/V")

    # Lock voltage, piecewise linear through the three points
    if TARGET >= middle.frequency:
        dv = FORCE_DV * (TARGET - middle.frequency) / (high.frequency - middle.frequency)
    else:
        dv = -FORCE_DV * (middle.frequency - TARGET) / (middle.frequency - low.frequency)
    code = max(1, min(63, round(NOMINAL_CODE * NOMINAL_GAIN / gain)))
    log(f"preset: band {band}, gain {gain / 1e9:.3f} GHz/V, dV {dv:+.4f} V, pump code {code}")
    return band, code, dv, gain


def loop_deck(includes, vdd, band, code, dv, stand_ins):
    vcm = vdd / 2
    rails = oscillator.rail
    band_nodes = " ".join(rails(bit) for bit in oscillator.bits(band, 5))
    code_nodes = " ".join(rails(bit) for bit in oscillator.bits(code, 6))
    divide_nodes = " ".join(rails(bit) for bit in oscillator.bits(N, 4))
    reference = decks.clock_pwl(FREF, STOP, vdd, delay_at=SETTLE, delay=STEP_DELAY)
    lines = ["* BAFRA closed loop at N = 8", *includes,
             f"Vdd vdd 0 {vdd}",
             f"Vref source 0 PWL({reference})",
             "Rref source ref 200",
             f"Xbafra ref {band_nodes} {code_nodes} {divide_nodes} 0 0 0 0 0 ck0 ck90 ck180 ck270 ckcnt window vdd 0 bafra",
             *[f"Cload{index} {node} 0 {{10f*cscale}}" for index, node in enumerate(["ck0", "ck90", "ck180", "ck270"])],
             "Ccount ckcnt 0 {2f*cscale}",
             "Cwindow window 0 {1f*cscale}",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
               enumerate(["ref", "ck0", "ck90", "ck180", "ck270", "ckcnt", "window"])],
             *oscillator.start(vdd, "xbafra.xosc", stand_ins),
             *oscillator.bias_hint(vdd, "xbafra.xbias", stand_ins),
             f".ic v(xbafra.vcp)={vcm + dv / 2:.5f} v(xbafra.vcn)={vcm - dv / 2:.5f}",
             f".ic v(xbafra.xfilter.zerop)={vcm + dv / 2:.5f} v(xbafra.xfilter.zeron)={vcm - dv / 2:.5f}",
             ".options method=trap rshunt=1e12",
             f".tran {STEP:.3g} {STOP:.4g} 0 {STEP:.3g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "let refd = v(xbafra.refp) - v(xbafra.refn)",
             "let fbd = v(xbafra.fbp) - v(xbafra.fbn)",
             "let dv = v(xbafra.vcp) - v(xbafra.vcn)",
             "let supply = -i(vdd)",
             "wrdata loop.txt v(ref) refd fbd v(ck0) dv v(window) supply",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(folder, vdd, log):
    waves = measure.read_wrdata(folder / "loop.txt")
    time = waves["time"]
    if time[-1] < STOP * 0.999:
        raise decks.SimulationError(f"the loop run ended at {time[-1] * 1e9:.1f} ns")
    reference = measure.crossings(time, waves["refd"], 0.0, "rise")
    feedback = measure.crossings(time, waves["fbd"], 0.0, "rise")
    output = measure.crossings(time, waves["v(ck0)"], vdd / 2, "rise")
    source = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise")
    decision = measure.lock_decision(reference, feedback, output, N, FREF, cycles=LOCK_CYCLES)
    start = STOP - LOCK_CYCLES / FREF
    log(f"lock: {decision}")
    return {
        "locked": 1 if decision["locked"] else 0,
        "phase_error_ps": measure.static_phase_error(reference, feedback, LOCK_CYCLES) * 1e12,
        "spur_dbc": measure.spur_dbc(output, FREF, start, STOP),
        "power_mw": measure.average_power(time, waves["supply"], vdd, start, STOP) * 1e3,
        "step_ps": measure.reference_step(source, 1 / FREF, SETTLE, SETTLE + 10 / FREF) * 1e12,
        "frequency_error_ppm": decision["frequency_error_ppm"],
    }


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, stand_ins = decks.bench_setup(parser, "loop")
    notes = open(folder / "loop_notes.txt", "w")

    def log(text):
        print(text, file=notes, flush=True)

    band, code, dv, gain = preset(includes, folder, vdd, log, stand_ins)
    decks.run(loop_deck(includes, vdd, band, code, dv, stand_ins), folder, "loop")
    results = figures(folder, vdd, log)
    results |= {"band": band, "pump_code": code, "preset_dv_mv": dv * 1e3, "gain_ghz_per_v": gain / 1e9}
    results["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(results)


if __name__ == "__main__":
    main()
