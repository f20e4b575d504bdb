"""Common-mode runs of the pump and filter: lock-like pulsing, the lines' mean, and its recovery."""

import numpy as np

from bafra import decks, measure
from bafra.oscillator import bias_hint, bits, rail

FREF = 400e6
PERIOD = 1 / FREF
FIRST_PULSE = 1e-9
OVERLAP = 30e-12       # flat top of the UP and DN pulses, about 50 ps at half swing, as the detector's reset
EDGE = 20e-12
SWING = 0.25           # CML levels of the detector outputs, below VDD
SOURCE = 1e3           # detector output resistance seen by the pump's level shifters
MAX_STEP = 50e-12
CODE = 30
BAND = 5e-3            # recovery band about the settled mean
SETTLED_SPAN = 200e-9  # settled mean over the end of a run
DRIFT_SPAN = 400e-9


# DECK

def pulse(low, high):
    return f"PULSE({low:.4g} {high:.4g} {FIRST_PULSE:.3g} {EDGE:.3g} {EDGE:.3g} {OVERLAP:.3g} {PERIOD:.4g})"


def deck(includes, vdd, dv, shift, stop, plate=None, name="commonmode"):
    """Pump, filter and bias with UP and DN pulsing together every reference cycle, as in lock.

    The lines start at vcm + shift, dv apart. plate starts the capacitors' common plate there; without it
    the operating point sets it, with the lines held at their starting values.
    """
    low, high = vdd - SWING, vdd
    middle = vdd / 2
    line_p, line_n = middle + shift + dv / 2, middle + shift - dv / 2
    code = " ".join(rail(bit) for bit in bits(CODE, 6))
    start = (f".ic v(vcp)={line_p:.5f} v(vcn)={line_n:.5f} v(xfilter.zerop)={line_p:.5f} "
             f"v(xfilter.zeron)={line_n:.5f}")
    if plate is not None:
        start += f" v(vcb)={plate:.5f}"
    analysis = [f"tran 10p {stop:.4g} 0 {MAX_STEP:.3g}",
                f"wrdata {name}.txt v(vcp) v(vcn) v(vcb) v(vcm) v(xpump.mdx) v(xfilter.zerop) v(xfilter.zeron)"]
    nodes = ["upp", "upn", "dnp", "dnn", "vcp", "vcn", "vcb", "vcm", "ibcp", "vbn", "ibring"]
    lines = [f"* BAFRA common mode: pump and filter pulsing as in lock, lines {shift * 1e3:+.0f} mV from vcm",
             *includes,
             f"Vdd vdd 0 {vdd}",
             f"Vupp upsp 0 {pulse(low, high)}", f"Vupn upsn 0 {pulse(high, low)}",
             f"Vdnp dnsp 0 {pulse(low, high)}", f"Vdnn dnsn 0 {pulse(high, low)}",
             f"Rupp upsp upp {SOURCE:g}", f"Rupn upsn upn {SOURCE:g}",
             f"Rdnp dnsp dnp {SOURCE:g}", f"Rdnn dnsn dnn {SOURCE:g}",
             f"Xpump upp upn dnp dnn vcp vcn vcb {code} vcm ibcp vdd 0 pump",
             "Xfilter vcp vcn vcb 0 0 0 vdd 0 filter",
             "Xbias 0 vcm vbn ibcp ibring vdd 0 bias",
             f"Vring ibring 0 {middle:.4f}",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in enumerate(nodes)],
             start, *bias_hint(vdd),
             ".options method=trap",
             ".control", "set wr_singlescale", "set wr_vecnames", *analysis,
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balance_level(includes, folder, vdd, dv):
    """The amplifier's balance level mdx in the operating point with the lines at vcm, dv apart.

    The charge loop holds the common plate there in lock, so every run starts the plate at this level.
    A bare op ignores .ic and leaves the lines floating, so the level comes from a transient's first point.
    """
    decks.run(deck(includes, vdd, dv, 0.0, 2e-12, name="balance"), folder, "balance")
    waves = measure.read_wrdata(folder / "balance.txt")
    if "v(xpump.mdx)" not in waves:
        raise measure.MeasureError(f"{folder / 'balance.txt'} holds no v(xpump.mdx)")
    return float(waves["v(xpump.mdx)"][0])


# MEASUREMENTS

def common_mode(waves):
    """Time, the lines' mean less vcm, and the plate, from a run's waves."""
    for name in ("time", "v(vcp)", "v(vcn)", "v(vcb)", "v(vcm)"):
        if name not in waves:
            raise measure.MeasureError(f"the common-mode run holds no {name}")
    mean = (waves["v(vcp)"] + waves["v(vcn)"]) / 2 - waves["v(vcm)"]
    return waves["time"], mean, waves["v(vcb)"]


def settled(time, value, span=SETTLED_SPAN):
    """Mean over the last span of a run."""
    time, value = measure._waveform(time, value)
    if time[-1] - time[0] < 2 * span:
        raise measure.MeasureError(f"a run of {(time[-1] - time[0]) * 1e9:.1f} ns is too short to settle over "
                                   f"{span * 1e9:.0f} ns")
    kept = time >= time[-1] - span
    return float(np.trapezoid(value[kept], time[kept]) / (time[kept][-1] - time[kept][0]))


def drift(time, value, span=DRIFT_SPAN):
    """Slope of a straight-line fit over the last span, in units per second."""
    time, value = measure._waveform(time, value)
    if time[-1] - time[0] < span:
        raise measure.MeasureError(f"a run of {(time[-1] - time[0]) * 1e9:.1f} ns is shorter than {span * 1e9:.0f} ns")
    kept = time >= time[-1] - span
    return float(np.polyfit(time[kept], value[kept], 1)[0])


def recovery(time, value, target, band=BAND, keep=SETTLED_SPAN):
    """Time after which value stays within band of target to the end of the run.

    A value that leaves the band within keep of the end has not shown that it stays, so it has no figure.
    """
    time, value = measure._waveform(time, value)
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[-1] - time[last + 1] < keep:
        raise measure.MeasureError(f"the lines' mean is still {(value[last] - target) * 1e3:+.2f} mV from where it "
                                   f"settles at {time[last] * 1e9:.1f} ns, too near the end of the run")
    return float(time[last + 1] - time[0])
