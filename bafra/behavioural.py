"""Behavioural oscillator and divider for the loop's settling run, fitted to one part's oscillator runs."""

from dataclasses import dataclass

import numpy as np

from bafra import measure

PHASE_CAPACITANCE = 1e-12
EDGE_WIDTH = 0.03  # of sin(2 pi theta) across a feedback edge, about 25 ps from 10 to 90%
PORTS = "vcp vcn b0 b1 b2 b3 b4 nd0 nd1 nd2 nd3 ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd vss"


@dataclass
class Tuning:
    """Ring frequency against the differential control voltage, f(dV) = c0 + c1 dV + c2 dV^2, in Hz."""
    coefficients: tuple

    @classmethod
    def through(cls, voltages, frequencies):
        """The polynomial through two or three measured points."""
        voltages = np.asarray(voltages, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if len(voltages) not in (2, 3) or voltages.shape != frequencies.shape or len(set(voltages)) != len(voltages):
            raise ValueError("a tuning fit needs two or three points at different voltages")
        fitted = np.polyfit(voltages, frequencies, len(voltages) - 1)[::-1]
        return cls(tuple(float(value) for value in fitted) + (0.0,) * (3 - len(fitted)))

    def frequency(self, dv):
        c0, c1, c2 = self.coefficients
        return c0 + c1 * dv + c2 * dv * dv

    def voltage(self, frequency):
        """The control voltage nearest zero that gives frequency."""
        c0, c1, c2 = self.coefficients
        roots = np.roots([c2, c1, c0 - frequency]) if c2 else np.array([(frequency - c0) / c1])
        real = roots[np.isreal(roots)].real
        if len(real) == 0:
            raise ValueError(f"the tuning never reaches {frequency:.4g} Hz")
        return float(real[np.argmin(np.abs(real))])

    def gain(self, dv):
        _, c1, c2 = self.coefficients
        return c1 + 2 * c2 * dv


def oscillator(tuning, n):
    """Subcircuit lines of a behavioural oscillator with the ports of the transistor one.

    theta counts feedback cycles on a 1 pF capacitor, d(theta)/dt = f(dV) / N, and fb rises where theta
    crosses an integer. The ring's own edges are not drawn, since they would set the time step, and
    output_edges finds them from theta afterwards.
    """
    c0, c1, c2 = (value / n * PHASE_CAPACITANCE for value in tuning.coefficients)
    return [f".subckt oscillator {PORTS}",

            # FREQUENCY AND PHASE
            f"Bphase vss theta I={{{c0:.9g} + {c1:.9g}*(v(vcp)-v(vcn)) + {c2:.9g}*(v(vcp)-v(vcn))**2}}",
            f"Cphase theta vss {PHASE_CAPACITANCE:g}",

            # FEEDBACK
            f"Bfb fb vss V={{v(vdd)*(0.5 + 0.5*tanh(sin(2*pi*v(theta))/{EDGE_WIDTH}))}}",

            # IDLE PORTS
            "Rck0 ck0 vss 1k", "Rck90 ck90 vss 1k", "Rck180 ck180 vss 1k", "Rck270 ck270 vss 1k",
            "Rckcnt ckcnt vss 1k",
            "Bring ibring vss V={v(vdd)/2}",
            ".ends oscillator"]


def start_phase(tuning, n, first_edge):
    """theta at the start, so fb first rises at first_edge while the control voltage holds at zero."""
    return -first_edge * tuning.frequency(0.0) / n


def output_edges(time, theta, n):
    """Rising edges of the ring output: the times where N theta crosses an integer."""
    time, theta = measure._waveform(time, theta)
    cycles = n * theta
    if np.any(np.diff(cycles) < 0):
        raise measure.MeasureError("the oscillator phase falls in the run")
    cycles, keep = np.unique(cycles, return_index=True)
    time = time[keep]
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)
