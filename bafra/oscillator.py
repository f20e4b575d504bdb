"""Oscillator runs shared by the vco and loop benches: one band at one control voltage."""

from dataclasses import dataclass

from bafra import decks, measure

BANDS = 32
SETTLE = 3e-9
STOP = 12e-9
STEP = 3e-12

# Ring start, one stage high and the next low, so it oscillates at once
RING_START = {"p1": 1.0, "n1": 0.0, "p2": 1.0, "n2": 0.0, "p3": 0.0, "n3": 1.0, "p4": 0.0, "n4": 1.0}


@dataclass
class Oscillation:
    band: int
    dv: float
    frequency: float        # Hz at ck0, 0.0 where it does not oscillate
    oscillates: bool
    divided: bool | None    # fb shows exactly N output cycles between its rising edges; None if too short to tell
    counted: bool | None    # the same for ckcnt and 4 cycles


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


# Divider shift register start; without it the operating point of the dynamic stages does not converge
DIVIDER_START = {"q0": 0, "q1": 0, "q2": 1, "q3": 0}


def bias_hint(vdd, prefix="xbias", stand_ins=()):
    """.ic on the bias core near its running point, so the operating point never settles in the zero-current state."""
    if "bias" in stand_ins:
        return []
    return [f".ic v({prefix}.vgn)={0.48 * vdd:.4f} v({prefix}.vgp)={0.48 * vdd:.4f} v({prefix}.degen)={0.1 * vdd:.4f}"]


def start(vdd, prefix="xosc", stand_ins=(), swing=0.25):
    """.ic lines that start the ring with a full CML swing and the divider in a legal state.

    Stand-ins take none: the behavioural ring is a phase integrator and the behavioural divider is digital.
    """
    lines = []
    if "ring" not in stand_ins:
        lines += [f".ic v({prefix}.{node})={vdd - swing * (1.0 - level):.4f}" for node, level in RING_START.items()]
    if "divider" not in stand_ins:
        lines += [f".ic v({prefix}.xdiv.{node})={vdd * level:.4f}" for node, level in DIVIDER_START.items()]
    return lines


def deck(includes, vdd, band, dv, n=8, stop=STOP, step=STEP, stand_ins=()):
    vcm = vdd / 2
    band_nodes = " ".join(rail(bit) for bit in bits(band, 5))
    divide_nodes = " ".join(rail(bit) for bit in bits(n, 4))
    lines = ["* BAFRA oscillator at one band and control voltage", *includes,
             f"Vdd vdd 0 {vdd}",
             f"Vcp vcp 0 {vcm + dv / 2:.5f}",
             f"Vcn vcn 0 {vcm - dv / 2:.5f}",
             "Xbias 0 vcm vbn ibcp ibring vdd 0 bias",
             "Rpump ibcp 0 30k",
             f"Xosc vcp vcn {band_nodes} {divide_nodes} ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd 0 oscillator",
             *[f"Cload{index} {node} 0 {{10f*cscale}}" for index, node in enumerate(["ck0", "ck90", "ck180", "ck270"])],
             "Ccount ckcnt 0 {2f*cscale}",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
               enumerate(["ck0", "ck90", "ck180", "ck270", "ckcnt", "fb", "vcm", "vbn", "ibcp", "ibring"])],
             *start(vdd, stand_ins=stand_ins),
             *bias_hint(vdd, stand_ins=stand_ins),
             ".options method=trap rshunt=1e12",
             f".tran {step:.3g} {stop:.4g} 0 {step:.3g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata oscillator.txt v(ck0) v(fb) v(ckcnt)",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def division(output_edges, divided_edges, ratio, span, frequency):
    """True when exactly ratio output edges fall between two divided edges, None when the run is too short to tell."""
    if len(divided_edges) >= 2:
        return bool(((output_edges > divided_edges[0]) & (output_edges <= divided_edges[1])).sum() == ratio)
    return False if span * frequency > 2 * ratio + 1 else None


def measure_band(includes, folder, vdd, band, dv, n=8, stand_ins=(), settle=SETTLE, stop=STOP):
    decks.run(deck(includes, vdd, band, dv, n, stop=stop, stand_ins=stand_ins), folder, "oscillator")
    waves = measure.read_wrdata(folder / "oscillator.txt")
    time = waves["time"]
    window = time >= settle
    output = waves["v(ck0)"][window]
    swing = output.max() - output.min()
    edges = measure.crossings(time[window], output, vdd / 2, "rise")
    oscillates = swing > 0.8 * vdd and len(edges) >= 4
    frequency = measure.frequency(edges) if oscillates else 0.0
    divided = counted = None
    if oscillates:
        feedback = measure.crossings(time[window], waves["v(fb)"][window], vdd / 2, "rise")
        count = measure.crossings(time[window], waves["v(ckcnt)"][window], vdd / 2, "rise")
        divided = division(edges, feedback, n, stop - settle, frequency)
        counted = division(edges, count, 4, stop - settle, frequency)
    return Oscillation(band, dv, frequency, oscillates, divided, counted)
