#!/usr/bin/env python3
"""Input load of a quadrature buffer and a tap buffer, each driven by the ring's own stage 2 waveform."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from bafra import decks, measure, quadrature  # noqa: E402

# Band and dV near 3.2 GHz at each corner, from the quad bench's search on the ring with smaller buffers
POINTS = {"tt": (13, -8.4e-3), "ss": (22, 10.0e-3), "ff": (4, 57.2e-3)}
SETTLE = 1.4e-9
PERIODS = 20
MEASURED = 8
STEP = 2e-12


def ring_deck(includes, vdd, band, dv, bias, stop):
    control = [f"tran {STEP:.3g} {stop:.5g} 0 {STEP:.3g}", "wrdata ring.txt v(xosc.p2) v(xosc.n2)"]
    return quadrature.deck(includes, vdd, band, dv, bias, control)


def load_deck(includes, vdd, bias, time, positive, negative, stop):
    """Each buffer on its own copy of the waveform, read through a 0 V source on every input."""
    def pwl(values):
        return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, values)) + ")"

    lines = ["* BAFRA buffer inputs on the ring's waveform", *includes,
             f"Vdd vdd 0 {vdd}", f"Vbn vbn 0 {bias.vbn:.5f}"]
    for cell in ("q", "t"):
        lines += [f"Vp{cell} src_p{cell} 0 {pwl(positive)}", f"Vn{cell} src_n{cell} 0 {pwl(negative)}",
                  f"Vsense_p{cell} src_p{cell} in_p{cell} 0", f"Vsense_n{cell} src_n{cell} in_n{cell} 0"]
    lines += ["Xq in_pq in_nq outp outn vbn vdd 0 quadbuf",
              "Cloadp outp 0 {10f*cscale}", "Cloadn outn 0 {10f*cscale}",
              "Cwp outp 0 {0.15f*cscale*wscale}", "Cwn outn 0 {0.15f*cscale*wscale}",
              "Xt in_pt in_nt tap vbn vdd 0 tapbuf",
              "Ctap tap 0 {2f*cscale}", "Cwt tap 0 {0.15f*cscale*wscale}",
              ".options method=trap",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3g} {stop:.5g} 0 {STEP:.3g}",
              "wrdata load.txt v(in_pq) v(in_nq) v(in_pt) v(in_nt) i(vsense_pq) i(vsense_nq) i(vsense_pt) i(vsense_nt)",
              f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = decks.bench_arguments(__doc__)
    folder, includes, vdd, _ = decks.bench_setup(parser, "buffer_load")
    corner = parser.parse_args().corner
    band, dv = POINTS[corner]
    bias = quadrature.reference(includes, folder, vdd, 16, 0.0)

    # RING WAVEFORM
    stop = SETTLE + PERIODS / 3.2e9
    decks.run(ring_deck(includes, vdd, band, dv, bias, stop), folder, "ring")
    ring = measure.read_wrdata(folder / "ring.txt")
    kept = ring["time"] >= SETTLE
    time = ring["time"][kept] - SETTLE
    positive, negative = ring["v(xosc.p2)"][kept], ring["v(xosc.n2)"][kept]
    edges = measure.crossings(time, positive - negative, 0.0, "rise")
    period = 1.0 / measure.frequency(edges)

    # BUFFER INPUTS
    decks.run(load_deck(includes, vdd, bias, time, positive, negative, time[-1]), folder, "load")
    waves = measure.read_wrdata(folder / "load.txt")
    last = waves["time"] >= waves["time"][-1] - MEASURED * period
    figures = {"frequency_ghz": 1e-9 / period,
               "swing_mv": 1e3 * (positive.max() - positive.min()) / 2, "common_mode_v": float(np.mean(positive))}
    for cell, name in (("q", "quadbuf"), ("t", "tapbuf")):
        for side in ("p", "n"):
            capacitance, conductance = quadrature.input_load(waves["time"][last], waves[f"v(in_{side}{cell})"][last],
                                                             waves[f"i(vsense_{side}{cell})"][last], period)
            figures[f"{name}_in{side}_ff"] = capacitance * 1e15
            figures[f"{name}_in{side}_us"] = conductance * 1e6
    figures["cpu_s"] = decks.cpu_seconds()
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
