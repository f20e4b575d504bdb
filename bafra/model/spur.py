import math

import numpy as np
from scipy.special import j0, j1

from bafra.model.loop import positive

J0_FIRST_ZERO = 2.404825557695773


def modulation_index(gain, ripple, fref):
    """Peak phase deviation (rad) from a ripple of peak amplitude ripple (V) at fref on the control line."""
    ripple = float(ripple)
    if not math.isfinite(ripple) or ripple < 0:
        raise ValueError(f"the ripple amplitude must be finite and not negative, got {ripple}")
    return positive("gain", gain) * ripple / positive("fref", fref)


def reference_spur_dbc(gain, ripple, fref):
    """Estimated reference spur (dBc): first Bessel sideband against the carrier, J1(beta) over J0(beta)."""
    beta = modulation_index(gain, ripple, fref)
    if beta == 0:
        return -math.inf
    if beta >= J0_FIRST_ZERO:
        raise ValueError(f"a modulation index of {beta:.3g} rad leaves no carrier to compare with")
    return 20 * math.log10(j1(beta) / j0(beta))


def narrowband_spur_dbc(gain, ripple, fref):
    """Small-index estimate of the same spur, 20 log10(beta / 2)."""
    beta = modulation_index(gain, ripple, fref)
    return -math.inf if beta == 0 else 20 * math.log10(beta / 2)


def ripple_amplitude(time, voltage, frequency):
    """Peak amplitude of the component at frequency in a control-line trace, over the whole periods it holds."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    frequency = positive("frequency", frequency)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise ValueError("time and voltage must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("the trace holds a value that is not finite")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly over at least two points")
    periods = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if periods < 1:
        raise ValueError("the trace holds less than one period")

    # Resample evenly over the whole periods, 64 points a period, and take the one Fourier coefficient
    points = 64 * periods
    even = time[-1] - periods / frequency + np.arange(points) / (64 * frequency)
    sample = np.interp(even, time, voltage)
    phasor = np.mean(sample * np.exp(-2j * math.pi * frequency * even))
    return 2 * abs(phasor)
