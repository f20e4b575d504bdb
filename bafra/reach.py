"""The lock voltages that the calibration admits in a band, and the ring's local gain over them."""

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from bafra import logic

FORCED = 0.2                          # V, the sequencer's forced settings either side of dV = 0
GRID = (-0.2, -0.1, 0.0, 0.1, 0.2)    # V, where a band's tuning is measured for its local gain
POINTS = ("low", "lock", "high")      # the lowest admitted lock voltage, the calibrated one, the highest


class ReachError(ValueError):
    pass


def limits(low, high, rtl=None):
    """Lowest and highest lock frequency that the sequencer's reach check admits in a band whose forced
    settings give low and high (Hz): the lowest sixteenth of the span is left out and the drift reserves
    are taken off both ends."""
    rtl = logic.sequencer_parameters() if rtl is None else rtl
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ReachError(f"forced frequencies {low:.6g} and {high:.6g} Hz do not rise")
    return (low + (high - low) / 16) * (1 + rtl["RESERVE_UP"] / 1024), high * (1 - rtl["RESERVE_DOWN"] / 1024)


class Curve:
    """A band's frequency against dV through its measured points, by a not-a-knot cubic spline.

    The ring tunes in an S, flat below about -0.1 V and steepest near +0.2 V, so a straight line or one
    parabola through the forced settings misplaces the local gain by up to a factor of two at the ends of
    the reach. The spline follows each measured point and changes its slope smoothly between them.
    """

    def __init__(self, voltages, frequencies):
        order = np.argsort(np.asarray(voltages, dtype=float))
        self.voltages = np.asarray(voltages, dtype=float)[order]
        self.frequencies = np.asarray(frequencies, dtype=float)[order]
        if len(self.voltages) < 4:
            raise ReachError(f"a tuning curve needs four or more points, got {len(self.voltages)}")
        if not (np.all(np.isfinite(self.voltages)) and np.all(np.isfinite(self.frequencies))):
            raise ReachError("a tuning point is not finite")
        if np.any(np.diff(self.voltages) <= 0):
            raise ReachError("two tuning points share a voltage")
        if np.any(np.diff(self.frequencies) <= 0) or self.frequencies[0] <= 0:
            raise ReachError(f"the tuning does not rise with dV: {dict(zip(self.voltages, self.frequencies))}")
        self.spline = CubicSpline(self.voltages, self.frequencies)

    def inside(self, dv):
        if not self.voltages[0] <= dv <= self.voltages[-1]:
            raise ReachError(f"dV = {dv:+.4f} V lies outside the measured {self.voltages[0]:+.2f} to "
                             f"{self.voltages[-1]:+.2f} V")
        return dv

    def frequency(self, dv):
        return float(self.spline(self.inside(dv)))

    def slope(self, dv):
        """Local gain (Hz/V) at dv."""
        gain = float(self.spline(self.inside(dv), 1))
        if gain <= 0:
            raise ReachError(f"the tuning falls or is flat at dV = {dv:+.4f} V ({gain:.4g} Hz/V)")
        return gain

    def voltage(self, frequency):
        """dV at which the band runs at frequency, inside the measured span."""
        low, high = self.frequencies[0], self.frequencies[-1]
        if not low <= frequency <= high:
            raise ReachError(f"{frequency / 1e9:.4f} GHz lies outside the band's measured "
                             f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        return float(brentq(lambda dv: self.spline(dv) - frequency, self.voltages[0], self.voltages[-1],
                            xtol=1e-7))


def points(curve, target, rtl=None):
    """dV at the lowest admitted lock frequency, at target and at the highest, keyed by POINTS.

    The reach check takes its ends from the band's forced settings, so a loop locked anywhere between them
    is one that the calibration, the BAND register or the ring's drift after calibration can leave there.
    """
    low, high = limits(curve.frequency(-FORCED), curve.frequency(FORCED), rtl)
    if not low <= target <= high:
        raise ReachError(f"the target {target / 1e9:.4f} GHz lies outside the band's admitted "
                         f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return {"low": curve.voltage(low), "lock": curve.voltage(target), "high": curve.voltage(high)}


def survey(measure, target, rtl=None, refine=POINTS):
    """A band's curve and its admitted lock points, from measure(voltages) -> frequencies (Hz).

    The grid places the points first. Each point named in refine is then measured where it fell, so the
    curve passes through it and the spline only shapes the slope there. The ends of the reach need it most,
    since the S bends hardest there.
    """
    found = dict(zip(GRID, measure(list(GRID))))
    curve = Curve(list(found), list(found.values()))
    placed = points(curve, target, rtl)
    if refine:
        extra = [round(dv, 4) for name, dv in placed.items()
                 if name in refine and min(abs(dv - known) for known in found) > 0.005]
        found |= dict(zip(extra, measure(extra)))
        curve = Curve(list(found), list(found.values()))
        placed = points(curve, target, rtl)
    return curve, placed
