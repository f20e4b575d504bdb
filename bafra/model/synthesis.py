import math

from bafra.model.loop import Filter, positive


def synthesize(icp, gain, n, fref, bandwidth, margin, delay=0.0):
    """Filter (R in series with C, shunted by C2) that puts the crossover at bandwidth (Hz) with margin (degrees),
    for pump current icp (A), oscillator gain (Hz/V) and divide ratio n, after "Design of Frequency Synthesizer
    for GPS Applications", section 3.6.

    The filter's phase peak is placed at the crossover and raised by the phase that the delay takes there,
    so the forward gain of the same loop, as a continuous-time design states it, meets both targets."""
    icp, gain, n, fref = (positive(name, value) for name, value in
                          (("icp", icp), ("gain", gain), ("n", n), ("fref", fref)))
    bandwidth = positive("bandwidth", bandwidth)
    if bandwidth >= fref:
        raise ValueError(f"a crossover of {bandwidth:.4g} Hz is not below the reference frequency")
    omega = 2 * math.pi * bandwidth
    delay = float(delay)
    if not math.isfinite(delay) or delay < 0:
        raise ValueError(f"the delay must be finite and not negative, got {delay}")
    lead = math.radians(float(margin)) + omega * delay
    if not 0 < lead < math.pi / 2:
        raise ValueError(f"the filter would need {math.degrees(lead):.1f} degrees of lead, outside 0 to 90")

    # Time constants of the pole and the zero either side of the crossover
    t1 = (1 / math.cos(lead) - math.tan(lead)) / omega
    t2 = 1 / (omega ** 2 * t1)

    # Capacitors from unity gain at the crossover, then the resistor from the zero
    c2 = icp * gain / (omega ** 2 * n) * t1 / t2 * math.sqrt((1 + (omega * t2) ** 2) / (1 + (omega * t1) ** 2))
    c = c2 * (t2 / t1 - 1)
    return Filter(t2 / c, c, c2)
