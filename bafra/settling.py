"""Settling of the filter after the logic's preset and force, and of the bias after pd falls."""

import re
from pathlib import Path

import numpy as np

from bafra import decks, devbench, measure, oscillator

FILTER_BENCH = "filter_tb"
FORCE_FIGURES = ("settle_forcep_ns", "settle_forcep_vcn_ns", "settle_forcen_ns", "settle_forcen_vcn_ns")
PRESET_FIGURES = ("settle_preset_ns", "settle_preset2_ns")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Bias restart, with the loads of the start-up bench
RELEASE = 1e-9            # pd falls here, after the power-down operating point
EDGE = 30e-12
RELEASE_STOP = 61e-9
RELEASE_STEP = 50e-12
HELD = 20e-9              # the end of the run that must lie inside every window
CURRENT_WINDOW = 0.02     # the start-up bench's windows about the running operating point
VOLTAGE_WINDOW = 5e-3
BAND = 11
BIAS_LINE = "Xbias pd vcm vbn ibcp ibring vdd 0 bias"

# The ring and the detector run on ibring and vbn. vcm and ibcp serve the pump and its common-mode loop,
# which the sequence holds until acquisition, and take up to 150 ns at ss, so they are not waited for.
BIAS_VECTORS = {"i(vring_meter)": "ibring", "v(vbn)": "vbn"}


class SettlingError(measure.MeasureError):
    pass


# FILTER

def with_includes(text, includes):
    """A block testbench of benches/dev with its include lines replaced by the bench's own, in their place."""
    lines, placed = [], False
    for line in text.splitlines():
        if devbench.INCLUDE.match(line):
            if "{" not in line:
                raise devbench.DeckError(f"include without a placeholder: {line.strip()}")
            if not placed:
                lines += includes
                placed = True
            continue
        lines.append(line)
    if not placed:
        raise devbench.DeckError("the testbench includes nothing")
    return devbench.expand("\n".join(lines), {})


def printed(text):
    """Every figure that a log prints as 'name = value', the last print of each name kept."""
    figures = {}
    for line in text.splitlines():
        if (match := PRINTED.match(line)) is None:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def slowest(figures, names):
    """The largest of the named settling times, or None when any of them is missing."""
    values = [figures.get(name) for name in names]
    if any(value is None for value in values):
        return None
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise SettlingError(f"settling times {dict(zip(names, values))} are not all positive")
    return max(values)


def filter_settling(includes, folder):
    """Forced and preset settling of the lines to 2 mV of their taps (ns), from the filter testbench.

    Each is the slowest of that testbench's figures, and is None where one of them was not measured.
    A measure that never reaches its level fails in the log without stopping the run, so the run counts
    as failed only where it also stopped or met another error.
    """
    folder = Path(folder)
    text = with_includes(devbench.bench_path(FILTER_BENCH).read_text(), includes)
    try:
        decks.run(text, folder, "filter")
    except decks.SimulationError:
        log = (folder / "filter.log").read_text(errors="replace") if (folder / "filter.log").exists() else ""
        others = [line for line in log.splitlines() if decks.ERRORS.search(line) and "measure" not in line.lower()
                  and "no such vector" not in line.lower()]
        if decks.DONE not in log or others:
            raise
    figures = printed((folder / "filter.log").read_text(errors="replace"))
    return {"force": slowest(figures, FORCE_FIGURES), "preset": slowest(figures, PRESET_FIGURES)}


# BIAS

# The pump's reference input on ibcp: sixteen degenerated one-fin diodes
PUMP_REFERENCE = [line for unit in range(16) for line in
                  (f"Npump_bias{unit} cpload cpload pump_source{unit} 0 nmos_lvt l=20n nfin=1",
                   f"Rpump_bias{unit} pump_source{unit} 0 {{160k*rscale}}")]


def bias_loads(pd, ring=False, band=BAND, ratio=8):
    """The start-up bench's loads: power-down driven by the pd source line through a pin resistance, and
    the pump's reference input on ibcp.

    ibring ends in the ring's own bias cell, or in the oscillator where the ring runs. There fb carries
    the input of its receiver (0.36 fF at tt), because a bare fb edge can stop the run.
    """
    lines = [pd, "Rpd pdsource pd 200",
             BIAS_LINE,
             "Vcp_meter ibcp cpload 0",
             *PUMP_REFERENCE,
             "Ecp vcp 0 vdd 0 0.5", "Ecn vcn 0 vdd 0 0.5",
             "Vring_meter ibring ringload 0"]
    band_nodes = " ".join(oscillator.rail(bit) for bit in oscillator.bits(band, 5))
    if ring:
        divide_nodes = " ".join(oscillator.rail(bit) for bit in oscillator.bits(ratio, 4))
        lines += [f"Xosc vcp vcn {band_nodes} {divide_nodes} ck0 ck90 ck180 ck270 fb ckcnt vbn ringload vdd 0 oscillator",
                  *[f"Cload{index} {node} 0 {{10f*cscale}}" for index, node in enumerate(["ck0", "ck90", "ck180", "ck270"])],
                  "Ccount ckcnt 0 {2f*cscale}",
                  "Cfb fb 0 {0.36f*cscale}"]
    else:
        lines.append(f"Xring_bias vcp vcn {band_nodes} ringload switch cross bn0 bn1 bn2 bn3 bn4 vdd 0 ring_bias")
    wires = ["pd", "vcm", "vbn", "ibcp", "ibring", "cpload", "ringload", *(f"pump_source{unit}" for unit in range(16))]
    if ring:
        wires += ["ck0", "ck90", "ck180", "ck270", "fb", "ckcnt"]
    lines += [f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in enumerate(wires)]
    return lines


def bias_deck(includes, vdd, band=BAND):
    """The bias block on the loads of the start-up bench, from its power-down operating point through the
    release of pd, after an operating point with pd low.

    pd's source holds 0 V as its DC value and its PWL starts at VDD, so the plain operating point is the
    running one and the transient starts from power-down.
    """
    pd = f"Vpd pdsource 0 dc 0 PWL(0 {vdd} {RELEASE:.4g} {vdd} {RELEASE + EDGE:.4g} 0)"
    lines = ["* BAFRA bias restart after power-down", *includes,
             f"Vdd vdd 0 {vdd}",
             *bias_loads(pd, band=band),
             ".options method=trap rshunt=1e12",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op", 'echo "' + " ".join(f"$&{name}" for name in BIAS_VECTORS) + '" > bias_running.txt',
             f"tran {RELEASE_STEP / 5:.3g} {RELEASE_STOP:.4g} 0 {RELEASE_STEP:.3g}",
             f"wrdata bias_release.txt v(pd) {' '.join(BIAS_VECTORS)}",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(time, value, target, window, after):
    """Time from after until value last enters target +- window and stays there to the end of the run."""
    time, value = measure._waveform(time, value)
    outside = np.abs(value - target) > window
    outside &= time >= after
    if outside[-1]:
        raise SettlingError(f"the run ends {abs(value[-1] - target):.3g} from {target:.4g}, outside {window:.3g}")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    first, second = value[last] - target, value[last + 1] - target
    edge = window if first > 0 else -window
    share = (edge - first) / (second - first) if second != first else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]) - after)


def bias_settling(waves, running, vdd, held=HELD):
    """Time from pd falling through VDD/2 until ibring lies within 2% and vbn within 5 mV of the running
    operating point, and stays there."""
    time = waves["time"]
    falls = measure.crossings(time, waves["v(pd)"], vdd / 2, "fall")
    if len(falls) != 1:
        raise SettlingError(f"pd falls {len(falls)} times, not once")
    release = float(falls[0])
    settled = 0.0
    for name, key in BIAS_VECTORS.items():
        window = CURRENT_WINDOW * abs(running[key]) if name.startswith("i(") else VOLTAGE_WINDOW
        settled = max(settled, settle_time(time, waves[name], running[key], window, release))
    if release + settled > time[-1] - held:
        raise SettlingError(f"the bias settles {settled * 1e9:.1f} ns after pd falls, within {held * 1e9:.0f} ns "
                            "of the run's end")
    return settled


def bias_run(includes, folder, vdd):
    """Seconds from pd falling until the bias block's ring outputs have settled."""
    folder = Path(folder)
    decks.run(bias_deck(includes, vdd), folder, "bias_release")
    words = (folder / "bias_running.txt").read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise SettlingError(f"bias_running.txt: {error}") from error
    if len(values) != len(BIAS_VECTORS):
        raise SettlingError(f"bias_running.txt holds {words}, not {len(BIAS_VECTORS)} values")
    running = dict(zip(BIAS_VECTORS.values(), values))
    waves = measure.read_wrdata(folder / "bias_release.txt")
    if waves["time"][-1] < RELEASE_STOP * 0.999:
        raise decks.SimulationError(f"the bias restart run ended at {waves['time'][-1] * 1e9:.1f} ns")
    return bias_settling(waves, running, vdd)
