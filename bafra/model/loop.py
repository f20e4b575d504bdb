import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

FREF = 400e6
ALIASES = 32              # reference harmonics either side summed for the noise folded by the sampling


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value}")
    return value


def unity_crossing(magnitude, low, high, what):
    """Frequency (Hz) between 10^low and 10^high at which magnitude(f) falls through one."""
    def excess(log_f):
        return abs(magnitude(10 ** log_f)) - 1.0

    if excess(low) < 0 or excess(high) > 0:
        raise ValueError(f"{what} does not cross unity between {10 ** low:.3g} Hz and {10 ** high:.3g} Hz")
    return 10 ** brentq(excess, low, high, xtol=1e-12)


def forward_phase(loop_filter, frequency, delay):
    """Phase (rad) of the forward gain at frequency, summed term by term so that no branch cut wraps it."""
    return np.angle(loop_filter.impedance(laplace(frequency))) - math.pi / 2 - 2 * math.pi * frequency * delay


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
    """The charge-pump loop as a sampled-data system.

    At each reference edge the detector's offset e (feedback less reference, s) puts the charge icp * e
    on the filter one loop delay later, and the filter and the oscillator (gain in Hz/V of differential
    control) run freely between charges. The delay runs from the edge at which the oscillator's phase is
    sampled to the charge: the divider's delay and the detector's reference-to-UP delay, as measured.
    Bandwidth, margin, noise transfers and the step response all come from this one description."""
    icp: float
    gain: float
    n: float
    loop_filter: Filter
    delay: float
    fref: float = FREF

    def __post_init__(self):
        for name in ("icp", "gain", "n", "fref"):
            positive(name, getattr(self, name))
        if not isinstance(self.loop_filter, Filter):
            raise TypeError("loop_filter must be a Filter")
        if not math.isfinite(self.delay) or not 0 <= self.delay < 1 / self.fref:
            raise ValueError(f"the loop delay must lie within one reference period, got {self.delay}")

    @property
    def carrier(self):
        return self.n * self.fref

    # STATE BETWEEN EDGES

    def transitions(self):
        """State transitions from an edge to the pump's charge and from there to the next edge.

        State: voltage on C2, voltage on C, feedback lead (s)."""
        r, c, c2 = self.loop_filter.r, self.loop_filter.c, self.loop_filter.c2
        system = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                           [1 / (r * c), -1 / (r * c), 0.0],
                           [self.gain / (self.n * self.fref), 0.0, 0.0]])
        return expm(system * self.delay), expm(system * (1 / self.fref - self.delay))

    # OPEN LOOP

    def continuous_gain(self, frequency):
        """Forward gain per sample, L(j2pi f) = icp Z Kvco e^(-s delay) / (s N), as a loop without sampling
        would have it. The sampled gain is its sum over the reference harmonics."""
        s = laplace(frequency)
        return (self.icp * self.loop_filter.impedance(s) * self.gain / (s * self.n)
                * np.exp(-s * self.delay))

    def open_loop(self, frequency):
        """Gain from one edge's offset to the feedback lead at the following edges, at z = e^(j2pi f/fref)."""
        frequency = np.asarray(frequency, dtype=float)
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise ValueError("frequencies must be finite and positive")
        points = np.exp(2j * math.pi * np.atleast_1d(frequency) / self.fref)
        if np.any(np.abs(points - 1) < 1e-9):
            raise ValueError("the sampled gain has its poles at the reference harmonics")
        to_charge, to_edge = self.transitions()
        cycle = to_edge @ to_charge
        charge = to_edge @ np.array([self.icp / self.loop_filter.c2, 0.0, 0.0])
        gains = [np.linalg.solve(z * np.eye(3) - cycle, charge)[2] for z in points]
        return np.array(gains).reshape(frequency.shape)

    def crossover(self):
        """(unity-gain frequency in Hz, phase margin in degrees) of the sampled gain."""
        unity = unity_crossing(self.open_loop, 3.0, math.log10(self.fref / 2), "the open-loop gain")

        # The sampling adds a lag well inside half a turn below half the reference frequency
        sampling = np.angle(self.open_loop(unity) / self.continuous_gain(unity))
        return unity, 180.0 + math.degrees(forward_phase(self.loop_filter, unity, self.delay) + sampling)

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    # NOISE TRANSFERS TO THE OUTPUT PHASE

    def correction(self, frequency):
        """L(f) / (1 + Ls(f)): how the charges made from the sampled error reach the output at f."""
        return self.continuous_gain(frequency) / (1 + self.open_loop(frequency))

    def folded(self, frequency, path, psd):
        """Time-averaged output phase PSD (rad^2/Hz) of a stationary source of PSD psd(f) that reaches the
        output phase through path(f) with the loop open.

        The sampler folds the source at f + k fref onto f, so the loop's correction carries those parts too:
        S(f) = |path(f)|^2 |1 - L/(1 + Ls)|^2 psd(f) + |L/(1 + Ls)|^2 sum over k != 0 of
        |path(f + k fref)|^2 psd(|f + k fref|), with k up to ALIASES either side."""
        frequency = np.asarray(frequency, dtype=float)
        correction = self.correction(frequency)
        direct = np.abs(path(frequency) * (1 - correction)) ** 2 * psd(frequency)
        aliases = np.zeros_like(direct)
        for harmonic in range(-ALIASES, ALIASES + 1):
            if harmonic:
                image = np.abs(frequency + harmonic * self.fref)
                aliases += np.abs(path(image)) ** 2 * psd(image)
        return direct + np.abs(correction) ** 2 * aliases

    def reference_transfer(self, frequency):
        """Output phase per radian of reference phase, the reference's noise taken within half its rate."""
        return self.n * self.correction(frequency)

    def pump_path(self, frequency):
        """Output phase per ampere of noise at the pump's output, with the loop open."""
        s = laplace(frequency)
        return 2 * math.pi * self.gain * self.loop_filter.impedance(s) / s

    def resistor_path(self, frequency):
        """Output phase per volt of noise in series with the filter resistor, with the loop open."""
        s = laplace(frequency)
        return 2 * math.pi * self.gain * self.loop_filter.resistor_gain(s) / s

    @staticmethod
    def oscillator_path(frequency):
        return np.ones_like(np.asarray(frequency, dtype=float))


def open_loop(frequency, icp, gain, n, loop_filter, delay, fref=FREF):
    """Sampled open-loop gain for pump current icp (A), oscillator gain (Hz/V of differential control),
    divide ratio n and loop delay (s)."""
    return Loop(icp, gain, n, loop_filter, delay, fref).open_loop(frequency)


def crossover(icp, gain, n, loop_filter, delay, fref=FREF):
    """(unity-gain frequency in Hz, phase margin in degrees) of the sampled open-loop gain."""
    return Loop(icp, gain, n, loop_filter, delay, fref).crossover()


def continuous_crossover(icp, gain, n, loop_filter, delay=0.0, fref=FREF):
    """(unity-gain frequency in Hz, phase margin in degrees) of the forward gain without sampling, as a
    continuous-time design states it."""
    loop = Loop(icp, gain, n, loop_filter, delay, fref)
    unity = unity_crossing(loop.continuous_gain, 0.0, math.log10(fref), "the forward gain")
    return unity, 180.0 + math.degrees(forward_phase(loop_filter, unity, delay))
