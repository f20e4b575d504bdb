"""Phase-domain loop model: the third-order open-loop gain with the sampling and circuit delays."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

FREF = 400e6
CIRCUIT_DELAY = 0.1e-9    # divider and detector


@dataclass
class Filter:
    """Differential filter values: R in series with C, shunted by C2."""
    r: float
    c: float
    c2: float

    @classmethod
    def nominal(cls, rscale=1.0, cscale=1.0):
        # Two grounded halves of 12 kOhm, 6.5 pF and 0.26 pF
        return cls(24e3 * rscale, 3.25e-12 * cscale, 0.13e-12 * cscale)

    def impedance(self, s):
        series = self.r + 1 / (s * self.c)
        shunt = 1 / (s * self.c2)
        return series * shunt / (series + shunt)


def open_loop(frequency, icp, gain, n, loop_filter, fref=FREF, delay=CIRCUIT_DELAY):
    """L(j2pi f) for pump current icp (A), oscillator gain (Hz/V of differential control) and divide ratio n."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    detector = icp / (2 * math.pi)
    oscillator = 2 * math.pi * gain / s
    sampling = np.exp(-s * (0.5 / fref + delay))
    return detector * loop_filter.impedance(s) * oscillator / n * sampling


def crossover(icp, gain, n, loop_filter, fref=FREF, delay=CIRCUIT_DELAY):
    """(unity-gain frequency in Hz, phase margin in degrees) of the exact open-loop gain."""
    def excess(log_f):
        return abs(open_loop(10 ** log_f, icp, gain, n, loop_filter, fref, delay)) - 1.0

    low, high = 3.0, math.log10(fref)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and the reference frequency")
    unity = 10 ** brentq(excess, low, high, xtol=1e-9)
    phase = math.degrees(np.angle(open_loop(unity, icp, gain, n, loop_filter, fref, delay)))
    return unity, 180.0 + phase
