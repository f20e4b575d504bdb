"""Pump-current trim: the code that holds Icp*R*Kvco/N at its nominal over N and band."""

import math
from fractions import Fraction

FREF = 400e6
CODE_MAX = 63
UNIT_A = 0.625e-6         # pump current a code step
NOMINAL_CODE = 30         # about 18.7 uA, for 9.9 MHz at N = 8
NOMINAL_N = 8
NOMINAL_GAIN = 0.36 * NOMINAL_N * FREF  # Hz/V that the nominal code is set for
SPARE = 0.10              # share of the code range kept free at each end


def ideal_code(n, gain):
    """Unrounded code for divide ratio n and oscillator gain in Hz/V."""
    if gain <= 0:
        raise ValueError(f"oscillator gain {gain:.3g} Hz/V is not positive")
    return NOMINAL_CODE * (n / NOMINAL_N) * (NOMINAL_GAIN / gain)


def code(n, gain):
    """The 6-bit code the trim sets, clamped to 1 to 63."""
    return max(1, min(CODE_MAX, round(ideal_code(n, gain))))


def band_for(target, bands):
    """Of (band, f_low, f_high) entries, the band whose middle lies nearest the target among those that reach it."""
    reaching = [entry for entry in bands if entry[1] <= target <= entry[2]]
    if not reaching:
        return None
    return min(reaching, key=lambda entry: abs((entry[1] + entry[2]) / 2 - target))


# COUNTED GAIN
# The logic measures the gain as ckcnt (fvco/4) counts over GAIN_WINDOW reference cycles at
# forced settings FORCE_SPAN apart, and rounds half up in integers.
GAIN_WINDOW = 256
FORCE_SPAN = 0.4          # V, +0.2 V less -0.2 V
COUNTS_PER_HZ = Fraction(GAIN_WINDOW, 4 * int(FREF))
NOMINAL_COUNTS = Fraction(NOMINAL_CODE * 36 * NOMINAL_N * int(FREF), 100) * COUNTS_PER_HZ * Fraction(2, 5)


def counted_code(n, difference):
    """The code the logic sets from the count at +0.2 V less the count at -0.2 V."""
    if difference <= 0:
        raise ValueError(f"count difference {difference} is not positive")
    exact = NOMINAL_COUNTS * n / (NOMINAL_N * difference)
    return max(1, min(CODE_MAX, math.floor(exact + Fraction(1, 2))))
