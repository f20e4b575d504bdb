import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

FREF = 400e6
CIRCUIT_DELAY = 0.1e-9    # divider and detector


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value}")
    return value


def laplace(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be finite and positive")
    return 2j * math.pi * frequency


@dataclass(frozen=True)
class Filter:
    """Differential filter values: R in series with C, shunted by C2."""
    r: float
    c: float
    c2: float

    def __post_init__(self):
        for name in ("r", "c", "c2"):
            object.__setattr__(self, name, positive(name, getattr(self, name)))

    @classmethod
    def nominal(cls, rscale=1.0, cscale=1.0):
        # Two grounded halves of 12 kOhm, 6.5 pF and 0.26 pF
        return cls(24e3 * rscale, 3.25e-12 * cscale, 0.13e-12 * cscale)

    def impedance(self, s):
        series = self.r + 1 / (s * self.c)
        shunt = 1 / (s * self.c2)
        return series * shunt / (series + shunt)

    def resistor_gain(self, s):
        """Control voltage per volt of noise in series with R, with the pump open."""
        return (1 / (s * self.c2)) / (self.r + 1 / (s * self.c) + 1 / (s * self.c2))


@dataclass(frozen=True)
class Loop:
    """Phase-domain loop: pump current icp (A), oscillator gain (Hz/V of differential control), divide ratio n.

    With sampled set, the detector's sampling adds half a reference period to the circuit delay."""
    icp: float
    gain: float
    n: float
    loop_filter: Filter
    fref: float = FREF
    delay: float = CIRCUIT_DELAY
    sampled: bool = True

    def __post_init__(self):
        for name in ("icp", "gain", "n", "fref"):
            positive(name, getattr(self, name))
        if not isinstance(self.loop_filter, Filter):
            raise TypeError("loop_filter must be a Filter")
        if not math.isfinite(self.delay) or self.loop_delay < 0:
            raise ValueError(f"the loop delay must be finite and not negative, got {self.loop_delay}")

    @property
    def loop_delay(self):
        return (0.5 / self.fref if self.sampled else 0.0) + self.delay

    @property
    def carrier(self):
        return self.n * self.fref

    # OPEN AND CLOSED LOOP

    def open_loop(self, frequency):
        s = laplace(frequency)
        detector = self.icp / (2 * math.pi)
        oscillator = 2 * math.pi * self.gain / s
        return detector * self.loop_filter.impedance(s) * oscillator / self.n * np.exp(-s * self.loop_delay)

    def crossover(self):
        """(unity-gain frequency in Hz, phase margin in degrees) of the exact open-loop gain."""
        def excess(log_f):
            return abs(self.open_loop(10 ** log_f)) - 1.0

        low, high = 0.0, math.log10(self.fref)
        if excess(low) < 0 or excess(high) > 0:
            raise ValueError("the open-loop gain does not cross unity between 1 Hz and the reference frequency")
        unity = 10 ** brentq(excess, low, high, xtol=1e-12)

        # Phase summed term by term so that no branch cut wraps the margin
        s = laplace(unity)
        phase = np.angle(self.loop_filter.impedance(s)) - math.pi / 2 - 2 * math.pi * unity * self.loop_delay
        return unity, 180.0 + math.degrees(phase)

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    # NOISE TRANSFERS TO THE OUTPUT PHASE

    def reference_transfer(self, frequency):
        """Output phase per radian of reference phase."""
        return self.n * self.closed_loop(frequency)

    def pump_transfer(self, frequency):
        """Output phase per ampere of pump noise current."""
        return 2 * math.pi / self.icp * self.reference_transfer(frequency)

    def resistor_transfer(self, frequency):
        """Output phase per volt of noise in series with the filter resistor."""
        s = laplace(frequency)
        oscillator = 2 * math.pi * self.gain / s
        return self.loop_filter.resistor_gain(s) * oscillator / (1 + self.open_loop(frequency))

    def oscillator_transfer(self, frequency):
        """Output phase per radian of free-running oscillator phase."""
        return 1 / (1 + self.open_loop(frequency))


def open_loop(frequency, icp, gain, n, loop_filter, fref=FREF, delay=CIRCUIT_DELAY, sampled=True):
    """L(j2pi f) for pump current icp (A), oscillator gain (Hz/V of differential control) and divide ratio n."""
    return Loop(icp, gain, n, loop_filter, fref, delay, sampled).open_loop(frequency)


def crossover(icp, gain, n, loop_filter, fref=FREF, delay=CIRCUIT_DELAY, sampled=True):
    """(unity-gain frequency in Hz, phase margin in degrees) of the exact open-loop gain."""
    return Loop(icp, gain, n, loop_filter, fref, delay, sampled).crossover()
