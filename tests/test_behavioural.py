import numpy as np
import pytest

from bafra import behavioural, measure


def test_tuning_passes_through_its_points():
    tuning = behavioural.Tuning.through([-0.2, 0.0, 0.2], [2.9e9, 3.2e9, 3.45e9])
    for dv, frequency in ((-0.2, 2.9e9), (0.0, 3.2e9), (0.2, 3.45e9)):
        assert tuning.frequency(dv) == pytest.approx(frequency)
    assert tuning.gain(0.0) == pytest.approx((3.45e9 - 2.9e9) / 0.4)


def test_two_points_give_a_line():
    tuning = behavioural.Tuning.through([0.0, 0.2], [3.0e9, 3.2e9])
    assert tuning.coefficients[2] == 0.0
    assert tuning.gain(0.3) == pytest.approx(1e9)


def test_repeated_voltage_is_refused():
    with pytest.raises(ValueError):
        behavioural.Tuning.through([0.1, 0.1], [3.0e9, 3.1e9])


def test_output_edges_follow_the_phase():
    time = np.linspace(0.0, 10e-9, 2001)
    theta = 0.4e9 * time - 0.1
    edges = behavioural.output_edges(time, theta, 8)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / 3.2e9))
    assert edges[0] == pytest.approx(0.1 / 0.4e9)


def test_falling_phase_is_refused():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        behavioural.output_edges(time, -time * 1e9, 8)


def test_model_has_the_oscillator_ports():
    lines = behavioural.oscillator(behavioural.Tuning((3.2e9, 1e9, 0.0)), 8)
    assert lines[0] == f".subckt oscillator {behavioural.PORTS}"
    assert lines[-1] == ".ends oscillator"
    assert any(line.startswith("Bfb fb vss") for line in lines)


def test_start_phase_puts_the_first_edge_in_place():
    tuning = behavioural.Tuning((3.2e9, 1e9, 0.0))
    assert behavioural.start_phase(tuning, 8, 1e-9) == pytest.approx(-0.4)


def test_voltage_inverts_the_tuning():
    tuning = behavioural.Tuning.through([-0.2, 0.0, 0.2], [2.9e9, 3.2e9, 3.45e9])
    for frequency in (2.95e9, 3.2e9, 3.4e9):
        assert tuning.frequency(tuning.voltage(frequency)) == pytest.approx(frequency)


def test_voltage_of_a_line():
    assert behavioural.Tuning((3.0e9, 1e9, 0.0)).voltage(3.2e9) == pytest.approx(0.2)
