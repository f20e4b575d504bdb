import math
from dataclasses import dataclass

import numpy as np

from bafra.model.loop import Loop, positive

BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR = -150.0    # dBc/Hz
LOW = 10e3
HIGH = 200e6


def offsets(low=LOW, high=HIGH, per_decade=200):
    """Log-spaced offset frequencies (Hz) for the integration."""
    low, high = positive("low", low), positive("high", high)
    if high <= low:
        raise ValueError("the upper offset must lie above the lower one")
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def dbc(ssb):
    return 10 * np.log10(ssb)


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


def isf_phase_noise(offset, isf_rms, current_psd, qmax, stages=1):
    """Estimated 1/f^2 phase noise L (1/Hz, single sideband) of a ring from its impulse sensitivity:
    Gamma_rms^2 (i^2/df) / (2 qmax^2 dw^2) for each stage's noise current, summed over identical stages.

    The offset is given in Hz and enters as the angular offset dw = 2 pi df, as in the
    impulse-sensitivity theory's own expression."""
    offset = np.asarray(offset, dtype=float)
    if not np.all(np.isfinite(offset)) or np.any(offset <= 0):
        raise ValueError("offsets must be finite and positive")
    isf_rms, current_psd, qmax = (positive(name, value) for name, value in
                                  (("isf_rms", isf_rms), ("current_psd", current_psd), ("qmax", qmax)))
    if int(stages) != stages or stages < 1:
        raise ValueError(f"stages must be a positive whole number, got {stages}")
    return stages * isf_rms ** 2 * current_psd / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)


def rms_jitter(offset, phase_psd, carrier):
    """Jitter (s rms) at carrier (Hz) from a one-sided output phase PSD (rad^2/Hz) integrated over offset."""
    offset = np.asarray(offset, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if offset.ndim != 1 or offset.shape != phase_psd.shape or len(offset) < 2:
        raise ValueError("offset and phase_psd must be one-dimensional, of equal length and hold two points or more")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(phase_psd))):
        raise ValueError("the phase noise holds a value that is not finite")
    if np.any(np.diff(offset) <= 0) or offset[0] <= 0 or np.any(phase_psd < 0):
        raise ValueError("offsets must rise and be positive, and the PSD must not be negative")
    variance = np.trapezoid(phase_psd, offset)
    return math.sqrt(variance) / (2 * math.pi * positive("carrier", carrier))


def spectrum(name, value):
    """A PSD as a function of offset (Hz): a number is taken as white, a callable as it stands."""
    if callable(value):
        return lambda frequency: checked(name, value(frequency))
    level = checked(name, value)
    if level.ndim:
        raise ValueError(f"{name} must be a number or a function of the offset")
    return lambda frequency: np.full(np.shape(frequency), float(level))


def checked(name, value):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return value


@dataclass(frozen=True)
class NoiseEstimate:
    """Output phase PSD (one-sided, rad^2/Hz) of each source at the carrier. An estimate: ngspice gives no
    periodic noise, so the sources come from .noise and impulse sensitivity, never from a noisy transient."""
    offset: np.ndarray
    sources: dict
    carrier: float

    @property
    def total(self):
        return sum(self.sources.values())

    def ssb_dbc(self, source=None):
        """L (dBc/Hz) of one source, or of the total."""
        psd = self.total if source is None else self.sources[source]
        return dbc(psd / 2)

    def jitter(self, source=None):
        """Estimated jitter (s rms) of one source, or of the total."""
        psd = self.total if source is None else self.sources[source]
        return rms_jitter(self.offset, psd, self.carrier)


def estimate(loop, oscillator_ssb, pump_psd, reference_dbc=REFERENCE_FLOOR, temperature=25.0, offset=None):
    """Output phase noise of the locked loop by source.

    oscillator_ssb is the free-running L (1/Hz) and pump_psd the pump's differential noise current
    (A^2/Hz, one-sided, averaged over the reference cycle), each a number or a function of the offset,
    since the sampler folds each source's noise from the reference harmonics' sidebands onto the offset.
    The reference floor is taken within half the reference rate. The filter's two grounded halves each
    carry half the differential resistance, so their 4kTR sum to 4kT times the differential R through
    the same transfer."""
    if not isinstance(loop, Loop):
        raise TypeError("loop must be a Loop")
    offset = offsets() if offset is None else np.asarray(offset, dtype=float)
    kelvin = float(temperature) + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temperature} C is not physical")
    oscillator = spectrum("oscillator_ssb", oscillator_ssb)
    pump = spectrum("pump_psd", pump_psd)
    reference = 2 * from_dbc(reference_dbc)
    if not math.isfinite(reference):
        raise ValueError(f"reference floor {reference_dbc} dBc/Hz is not finite")
    resistor = spectrum("resistor", 4 * BOLTZMANN * kelvin * loop.loop_filter.r)

    sources = {
        "reference": np.abs(loop.reference_transfer(offset)) ** 2 * reference,
        "pump": loop.folded(offset, loop.pump_path, pump),
        "resistor": loop.folded(offset, loop.resistor_path, resistor),
        "oscillator": loop.folded(offset, loop.oscillator_path, lambda frequency: 2 * oscillator(frequency)),
    }
    return NoiseEstimate(offset, sources, loop.carrier)
