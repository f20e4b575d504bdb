import numpy as np
import pytest

from bafra import decks, devbench, settling

VDD = 0.7
INCLUDES = [".include header.spice", ".include cells.spice"]


# FILTER

def test_with_includes_puts_the_bench_includes_in_place():
    text = "* title\n.include {header}\n.include {build}/filter.spice\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    lines = settling.with_includes(text, INCLUDES).splitlines()
    assert lines[:3] == ["* title", *INCLUDES]
    assert lines[3] == "V1 a 0 1"
    assert lines[-3:] == [f"echo {decks.DONE}", ".endc", ".end"]


def test_with_includes_refuses_a_fixed_path():
    with pytest.raises(devbench.DeckError):
        settling.with_includes("* t\n.include /home/x.spice\n.control\n.endc\n", INCLUDES)
    with pytest.raises(devbench.DeckError):
        settling.with_includes("* t\nV1 a 0 1\n.control\n.endc\n", INCLUDES)


def test_filter_testbench_keeps_its_figures():
    text = settling.with_includes(devbench.bench_path(settling.FILTER_BENCH).read_text(), INCLUDES)
    for name in settling.FORCE_FIGURES + settling.PRESET_FIGURES:
        assert name in text
    assert "{build}" not in text and "{header}" not in text


def test_printed_keeps_the_last_value_of_each_name():
    text = "settle_preset_ns = 1.2e+01\nnoise\nsettle_preset_ns = 3.3e+01\ndv_hold = -1.0e-03\nx = abc\n"
    assert settling.printed(text) == {"settle_preset_ns": 33.0, "dv_hold": -1e-3}


def test_slowest_is_missing_with_any_figure():
    figures = {"a": 10.0, "b": 30.0}
    assert settling.slowest(figures, ("a", "b")) == 30.0
    assert settling.slowest(figures, ("a", "c")) is None
    with pytest.raises(settling.SettlingError):
        settling.slowest({"a": -1.0}, ("a",))


def fake_filter_run(log):
    def run(text, folder, name, progress=None):
        (folder / f"{name}.log").write_text(log)
        if decks.ERRORS.search(log) or decks.DONE not in log:
            raise decks.SimulationError("failed")
    return run


def test_filter_settling_takes_the_slowest(tmp_path, monkeypatch):
    log = "\n".join([f"{name} = {value}" for name, value in zip(settling.FORCE_FIGURES, (110, 132, 120, 125))]
                    + ["settle_preset_ns = 12", "settle_preset2_ns = 33", decks.DONE])
    monkeypatch.setattr(decks, "run", fake_filter_run(log))
    assert settling.filter_settling(INCLUDES, tmp_path) == {"force": 132.0, "preset": 33.0}


def test_filter_settling_leaves_out_a_failed_measure(tmp_path, monkeypatch):
    log = "\n".join(["Error: measure  forcep_tp  (WHEN) : out of interval",
                     "Error: no such vector forcep_tp", "settle_preset_ns = 12", "settle_preset2_ns = 33",
                     decks.DONE])
    monkeypatch.setattr(decks, "run", fake_filter_run(log))
    assert settling.filter_settling(INCLUDES, tmp_path) == {"force": None, "preset": 33.0}


def test_filter_settling_stops_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "run", fake_filter_run("doAnalyses: TRAN:  Timestep too small\n" + decks.DONE))
    with pytest.raises(decks.SimulationError):
        settling.filter_settling(INCLUDES, tmp_path)


# BIAS

def test_bias_deck_runs_the_operating_point_first():
    lines = settling.bias_deck(INCLUDES, VDD).splitlines()
    assert lines[0] == "* BAFRA bias restart after power-down"
    source = next(line for line in lines if line.startswith("Vpd "))
    assert "dc 0 PWL(0 0.7 " in source
    control = lines[lines.index(".control"):]
    assert [line.split()[0] for line in control if line.split()[0] in ("op", "tran")] == ["op", "tran"]
    assert not any(line.startswith(".tran") for line in lines)


def test_settle_time_from_the_last_exit():
    time = np.linspace(0, 100e-9, 10001)
    value = 1.0 + np.exp(-time / 10e-9)
    settled = settling.settle_time(time, value, 1.0, 0.02, 0.0)
    assert settled == pytest.approx(10e-9 * np.log(50), rel=1e-3)
    assert settling.settle_time(time, value, 1.0, 0.02, 60e-9) == 0.0
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, value, 1.2, 0.02, 0.0)


def bias_waves(tau=5e-9, stop=61e-9):
    time = np.linspace(0, stop, 6101)
    after = np.clip(time - 1e-9, 0, None)
    pd = np.where(time < 1e-9, VDD, 0.0)
    ring = 40e-6 * (1 - np.exp(-after / tau))
    vbn = 0.34 - 0.1 * np.exp(-after / (tau / 2))
    return {"time": time, "v(pd)": pd, "i(vring_meter)": ring, "v(vbn)": vbn}, {"ibring": 40e-6, "vbn": 0.34}


def test_bias_settling_waits_for_both_lines():
    waves, running = bias_waves()
    settled = settling.bias_settling(waves, running, VDD)
    assert settled == pytest.approx(5e-9 * np.log(50), abs=0.05e-9)


def test_bias_settling_near_the_end_is_not_a_figure():
    waves, running = bias_waves(tau=12e-9)
    with pytest.raises(settling.SettlingError):
        settling.bias_settling(waves, running, VDD)


def test_bias_settling_needs_one_release():
    waves, running = bias_waves()
    waves["v(pd)"] = np.zeros_like(waves["time"])
    with pytest.raises(settling.SettlingError):
        settling.bias_settling(waves, running, VDD)
