import numpy as np
import pytest

from bafra import oscillator, quadrature
from bafra.measure import MeasureError
from bafra.quadrature import OTHER, groups, spacing_error, spacings

PERIOD = 312.5e-12


def phases(offsets, cycles=8, start=1e-9):
    """Rising edges of the four outputs, each at its offset in degrees from ck0."""
    names = ["ck0", "ck90", "ck180", "ck270"]
    base = start + PERIOD * np.arange(cycles)
    return {name: base + PERIOD * offset / 360.0 for name, offset in zip(names, offsets)}


# SPACINGS

def test_ideal_quadrature():
    degrees, cycles = spacings(phases([0, 90, 180, 270]))
    assert degrees == pytest.approx([90, 90, 90, 90], abs=1e-9)
    assert cycles == 7


def test_late_ck90_moves_two_spacings():
    degrees, _ = spacings(phases([0, 93, 180, 270]))
    assert degrees == pytest.approx([93, 87, 90, 90], abs=1e-9)
    assert spacing_error(degrees) == pytest.approx(3.0)


def test_worst_spacing_keeps_its_sign():
    degrees, _ = spacings(phases([0, 90, 183, 265]))
    assert degrees == pytest.approx([90, 93, 82, 95], abs=1e-9)
    assert spacing_error(degrees) == pytest.approx(-8.0)
    degrees, _ = spacings(phases([0, 90, 177, 275]))
    assert spacing_error(degrees) == pytest.approx(8.0)


def test_spacing_scales_with_the_period():
    # Degrees follow the measured ck0 period, so a slower ring gives the same answer
    edges = {name: 2 * value for name, value in phases([0, 100, 180, 270]).items()}
    degrees, _ = spacings(edges)
    assert degrees == pytest.approx([100, 80, 90, 90], abs=1e-9)


def test_swapped_phases_fail():
    # ck90 and ck270 swapped never give the four phases in order within one period
    with pytest.raises(MeasureError):
        spacings(phases([0, 270, 180, 90]))


def test_averages_over_cycles():
    edges = phases([0, 90, 180, 270])
    edges["ck90"] = edges["ck90"] + np.where(np.arange(8) % 2 == 0, 1e-12, -1e-12)
    degrees, _ = spacings(edges)
    assert degrees[0] == pytest.approx(90, abs=0.2)


def test_missing_phase_fails():
    edges = phases([0, 90, 180, 270])
    del edges["ck180"]
    with pytest.raises(MeasureError):
        spacings(edges)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        spacings(phases([0, 90, 180, 270], cycles=1))
    edges = phases([0, 90, 180, 270])
    edges["ck270"] = edges["ck270"][:0]
    with pytest.raises(MeasureError):
        spacings(edges)


def test_unordered_edges_fail():
    edges = phases([0, 90, 180, 270])
    edges["ck90"] = edges["ck90"][::-1]
    with pytest.raises(MeasureError):
        spacings(edges)


# DEVICE GROUPS

# INPUT LOAD

def sine_input(capacitance, conductance, cycles=6.3, points=4000):
    time = np.linspace(0.0, cycles * PERIOD, points)
    omega = 2 * np.pi / PERIOD
    voltage = 0.55 + 0.1 * np.sin(omega * time + 0.4)
    current = 0.1 * (capacitance * omega * np.cos(omega * time + 0.4) + conductance * np.sin(omega * time + 0.4))
    return time, voltage, current


def test_input_load_of_a_capacitor_and_a_resistor():
    capacitance, conductance = quadrature.input_load(*sine_input(1.4e-15, 3e-6), PERIOD)
    assert capacitance == pytest.approx(1.4e-15, rel=0.01)
    assert conductance == pytest.approx(3e-6, rel=0.01)


def test_input_load_keeps_the_sign_of_the_current():
    time, voltage, current = sine_input(1.4e-15, 0.0)
    capacitance, _ = quadrature.input_load(time, voltage, -current, PERIOD)
    assert capacitance == pytest.approx(-1.4e-15, rel=0.01)


def test_input_load_ignores_a_harmonic():
    time, voltage, current = sine_input(2e-15, 0.0)
    current = current + 5e-6 * np.sin(6 * np.pi * time / PERIOD)
    capacitance, _ = quadrature.input_load(time, voltage, current, PERIOD)
    assert capacitance == pytest.approx(2e-15, rel=0.01)


def test_input_load_needs_a_whole_period():
    time, voltage, current = sine_input(1e-15, 0.0, cycles=0.8)
    with pytest.raises(MeasureError):
        quadrature.input_load(time, voltage, current, PERIOD)


def test_input_load_refuses_a_garbled_waveform():
    time, voltage, current = sine_input(1e-15, 0.0)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        quadrature.input_load(time, voltage, current, PERIOD)
    with pytest.raises(MeasureError):
        quadrature.input_load(time, voltage[:-1], current, PERIOD)


def test_input_load_needs_a_driven_input():
    time, _, current = sine_input(1e-15, 0.0)
    with pytest.raises(MeasureError):
        quadrature.input_load(time, np.full_like(time, 0.55), current, PERIOD)


def test_groups():
    names = ["n.xosc.xring.xcell2.nswitch_p", "n.xosc.xring.xcell4.ncross_n", "n.xosc.xring.xcell1.ntail_switch",
             "n.xosc.xq3.nfirst_n_p2", "n.xosc.xq1.nlatch_p_n1", "n.xosc.xq2.nsecond_n_p3",
             "n.xosc.xt1.nstage1_p", "n.xosc.xring.xbias.nsteer_p", "n.xbias.ncore_ref"]
    found = groups(names)
    assert found["ring_switch"] == [names[0]]
    assert found["ring_cross"] == [names[1]]
    assert found["ring_tail"] == [names[2]]
    assert found["buffer_first"] == [names[3]]
    assert found["buffer_latch"] == [names[4]]
    assert found["buffer_second"] == [names[5]]
    assert found[OTHER] == names[6:]


# RUNS, WITH THE SIMULATOR REPLACED BY WRITTEN WAVEFORMS

VDD = 0.7
BIAS = quadrature.Reference(ibring=40e-6, vbn=0.34, trip=0.33)


def square(time, delay_degrees):
    phase = (time / PERIOD - delay_degrees / 360.0) % 1.0
    return np.where(phase < 0.5, VDD, 0.0)


def fake_simulator(monkeypatch, offsets, stalls=None, flat=None):
    """decks.run stand-in: writes the four outputs of each transient in the deck.

    stalls maps a run name to the number of its transients that stop with "timestep too small".
    """
    stalls = dict(stalls or {})
    calls = []

    def run(text, folder, name):
        lines = text.splitlines()
        stalled = False
        for index, line in enumerate(lines):
            if not line.startswith("tran "):
                continue
            output = lines[index + 1].split()[1]
            run_name = output.removesuffix(".txt")
            calls.append((run_name, line))
            if stalls.get(run_name, 0) > 0:
                stalls[run_name] -= 1
                stalled = True
                continue
            time = np.arange(0, 4e-9, 1e-12)
            columns = [time] + [np.full_like(time, VDD / 2) if phase == flat else square(time, offset)
                                for phase, offset in zip(quadrature.PHASES, offsets)]
            header = "time " + " ".join(f"v({phase})" for phase in quadrature.PHASES)
            np.savetxt(folder / output, np.column_stack(columns), header=header, comments="")
        (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n" if stalled else "")
        if stalled:
            raise quadrature.decks.SimulationError("timestep too small")

    monkeypatch.setattr(quadrature.decks, "run", run)
    return calls


def session(tmp_path, names=("matched",)):
    runs = [(name, [f"alter n.xosc.xq1.nfirst_p_n1 delvtrand={index * 1e-3}"], 1e-9, 4e-9, 5e-12)
            for index, name in enumerate(names)]
    return quadrature.session([], tmp_path, VDD, 11, 0.0, BIAS, runs, "spacing")


def test_run_gives_the_spacings(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, [0, 92, 180, 270])
    (frequency, degrees, cycles), step = session(tmp_path)["matched"]
    assert step == 5e-12
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-3)
    assert degrees == pytest.approx([92, 88, 90, 90], abs=0.5)
    assert cycles >= 7


def test_one_session_holds_every_run(monkeypatch, tmp_path):
    calls = fake_simulator(monkeypatch, [0, 90, 180, 270])
    results = session(tmp_path, ["matched", "seed1", "seed2"])
    assert [name for name, _ in calls] == ["matched", "seed1", "seed2"]
    assert all(step == 5e-12 for _, step in results.values())


def test_stalled_run_is_repeated_at_a_finer_step(monkeypatch, tmp_path):
    calls = fake_simulator(monkeypatch, [0, 90, 180, 270], stalls={"seed1": 2})
    results = session(tmp_path, ["matched", "seed1", "seed2"])
    assert results["seed1"][1] == pytest.approx(3.2e-12)
    assert results["seed2"][1] == 5e-12
    assert [name for name, _ in calls] == ["matched", "seed1", "seed2", "seed1", "seed1"]
    assert calls[-1][1] == "tran 3.2e-12 4e-09 1e-09 3.2e-12"


def test_run_that_keeps_stalling_fails(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, [0, 90, 180, 270], stalls={"seed1": 3})
    results = session(tmp_path, ["matched", "seed1"])
    assert isinstance(results["seed1"][0], quadrature.decks.SimulationError)
    assert not isinstance(results["matched"][0], Exception)


def test_stopped_output_is_a_broken_part(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, [0, 90, 180, 270], flat="ck180")
    assert isinstance(session(tmp_path)["matched"][0], quadrature.Stopped)


def test_lost_order_is_a_broken_part(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, [0, 270, 180, 90])
    assert isinstance(session(tmp_path)["matched"][0], quadrature.Stopped)


# DECK

def test_deck_feeds_the_ring_from_a_bench_source():
    text = quadrature.deck([], VDD, 11, 0.01, BIAS, ["alter n.xosc.xq1.nfirst_p_n1 delvtrand=0.01", "tran 5p 3n 1n 5p"])
    lines = text.splitlines()
    assert "Iring vdd ibring 4e-05" in lines
    assert not any(line.lower().startswith("xbias") for line in lines)
    assert lines.index("alter n.xosc.xq1.nfirst_p_n1 delvtrand=0.01") < lines.index("tran 5p 3n 1n 5p")
    first = 0.125 if oscillator.RING_START["p1"] else -0.125
    assert f".ic v(xosc.xq1.gate_p)={0.33 + 0.85 * first:.4f}" in lines
