import math
import subprocess
import tomllib

import pytest

from bafra import logic, trim

CONTROLS = dict(pd=0, band=11, icp=18, preset=0, forcep=0, forcen=0, hold=0)


def settled_model(corner="tt", n=8, scale=1.0, cycles=60):
    model = logic.Analog(logic.parameters(corner), n=n, scale=scale)
    for _ in range(cycles):
        model.step(CONTROLS | {"hold": 1, "preset": 1})
    return model


# COUNTED TRIM

def test_counted_code_matches_the_gain_rule():
    for n in range(6, 11):
        for difference in range(60, 400, 7):
            gain = difference / trim.FORCE_SPAN / float(trim.COUNTS_PER_HZ)
            ideal = trim.ideal_code(n, gain)
            if abs(ideal - math.floor(ideal) - 0.5) > 1e-6:
                assert trim.counted_code(n, difference) == trim.code(n, gain)


def test_counted_code_at_nominal_gain_is_nominal():
    nominal = trim.NOMINAL_GAIN * trim.FORCE_SPAN * float(trim.COUNTS_PER_HZ)
    assert nominal == pytest.approx(73.728)
    assert trim.counted_code(8, 74) == 30
    assert trim.counted_code(8, 37) == 60      # half the gain, twice the current
    assert trim.counted_code(16 // 2, 148) == 15


def test_counted_code_rounds_half_up_and_clamps():
    # 6912 * 10 / (25 * 4608) = 0.6, then a difference that gives exactly 20.5
    assert trim.counted_code(10, 4608) == 1
    assert trim.counted_code(6, 1) == trim.CODE_MAX
    exact = trim.NOMINAL_COUNTS * 8 / (8 * 108)
    assert float(exact) == pytest.approx(20.48)
    assert trim.counted_code(8, 108) == 20


def test_counted_code_refuses_a_falling_count():
    with pytest.raises(ValueError):
        trim.counted_code(8, 0)
    with pytest.raises(ValueError):
        trim.counted_code(8, -5)


# PARAMETER SETS

@pytest.mark.parametrize("corner", logic.CORNERS)
def test_parameter_sets_hold_rising_bands(corner):
    params = logic.parameters(corner)
    low, high = params["band_low_ghz"], params["band_high_ghz"]
    assert len(low) == len(high) == 32
    assert all(a < b for a, b in zip(low, high))
    assert all(a < b for a, b in zip(low, low[1:]))
    assert params["trip_up_ps"] > 0 and params["trip_down_ps"] > 0


def test_missing_or_garbled_parameter_set_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        logic.parameters("nowhere")
    (tmp_path / "logic_bad.toml").write_text("band_low_ghz = [1.0,\n")
    monkeypatch.setattr(logic, "CASES", tmp_path)
    with pytest.raises(tomllib.TOMLDecodeError):
        logic.parameters("bad")


# ANALOG MODEL

def test_tuning_ends_are_the_measured_band_ends():
    params = logic.parameters("tt")
    model = logic.Analog(params)
    assert model.tuning(11, -logic.RAIL) == pytest.approx(params["band_low_ghz"][11] * 1e9)
    assert model.tuning(11, logic.RAIL) == pytest.approx(params["band_high_ghz"][11] * 1e9)
    assert model.tuning(11, 0.1) > model.tuning(11, -0.1)
    assert model.gain(11) == pytest.approx((params["band_high_ghz"][11] - params["band_low_ghz"][11]) * 1e9 / 0.5)


def test_ring_waits_for_the_bias():
    model = logic.Analog(logic.parameters("tt"))
    rises, window, half = model.step(CONTROLS | {"pd": 1})
    assert (rises, window, half) == ([], 0, 0)
    for _ in range(int(model.params["bias_settle_ns"] / 2.5)):
        model.step(CONTROLS | {"hold": 1, "preset": 1})
    rises, _, half = model.step(CONTROLS | {"hold": 1, "preset": 1})
    assert half == round(2 / model.tuning(11, model.effective) / logic.FS)


def test_fb_rises_once_a_period_at_the_target_frequency():
    model = settled_model()
    model.scale = 8 * logic.FREF / model.tuning(11, 0.0)
    counts = [len(model.step(CONTROLS | {"hold": 1, "preset": 1})[0]) for _ in range(50)]
    assert counts == [1] * 50


def free_run(ratio, steps=4):
    """Phase errors and window levels of an unpumped ring at ratio times the target, started in phase."""
    model = settled_model()
    model.scale = ratio * 8 * logic.FREF / model.tuning(11, 0.0)
    model.fb_phase, model.pairing = 1 - ratio / 2, 0
    errors, windows = [], []
    for _ in range(steps):
        _, window, _ = model.step(CONTROLS | {"icp": 0})
        errors.append(model.phase_error)
        windows.append(window)
    return errors, windows


def test_fast_ring_leads_and_sets_the_window():
    errors, windows = free_run(1.01)
    assert errors == pytest.approx([0, -0.01 / 1.01, -0.02 / 1.01, -0.03 / 1.01], abs=1e-9)
    assert windows == [0, 0, 1, 1]


def test_slow_ring_lags_and_sets_the_window():
    errors, windows = free_run(0.99)
    assert errors == pytest.approx([0, 0.01 / 0.99, 0.02 / 0.99, 0.03 / 0.99], abs=1e-9)
    assert windows == [0, 0, 1, 1]


def test_slow_ring_slips_once_a_hundred_periods():
    model = settled_model()
    model.scale = 0.99 * 8 * logic.FREF / model.tuning(11, 0.0)
    model.fb_phase, model.pairing = 1 - 0.99 / 2, 0
    for _ in range(350):
        model.step(CONTROLS | {"icp": 0})
    assert model.slips == 3
    assert 0 < model.phase_error < 1


def test_loop_settles_at_target_with_its_offset():
    params = logic.parameters("tt")
    band = logic.nearest_band(params, 8)
    model = settled_model()
    icp = trim.code(8, model.gain(band))
    for _ in range(1200):
        model.step(CONTROLS | {"band": band, "icp": icp})
    assert model.frequency == pytest.approx(8 * logic.FREF, rel=1e-5)
    assert model.phase_error * logic.PERIOD == pytest.approx(-params["offset_ps"] * 1e-12, abs=0.5e-12)
    assert model.slips == 0


def test_force_settles_to_the_forced_setting():
    model = settled_model()
    for _ in range(100):
        model.step(CONTROLS | {"hold": 1, "forcep": 1})
    assert model.effective == pytest.approx(logic.FORCED, abs=2e-3)
    for _ in range(100):
        model.step(CONTROLS | {"hold": 1, "forcen": 1})
    assert model.effective == pytest.approx(-logic.FORCED, abs=2e-3)


# CASES

def test_sweep_crosses_one_band_step_in_quarter_percent_steps():
    params = logic.parameters("ss")
    scales = logic.sweep_scales(params, 8)
    step = logic.band_step(params, logic.nearest_band(params, 8))
    assert scales[1] - scales[0] == pytest.approx(logic.SWEEP_STEP)
    assert scales[-1] - scales[0] >= step
    assert scales[0] < 1 < scales[-1]


def test_unreachable_targets_sit_just_beyond_reach():
    params = logic.parameters("ff")
    scales = logic.unreachable_scales(params, 10)
    top = params["band_high_ghz"][-1] * 1e9 * scales["above"]
    bottom = params["band_low_ghz"][0] * 1e9 * scales["below"]
    assert 10 * logic.FREF / top == pytest.approx(1.0005)
    assert bottom / (10 * logic.FREF) == pytest.approx(1 / 0.9995)


# FIGURES

def result(kind="lock", passed=True, lock_time=2e-6, dv=0.1):
    return {"kind": kind, "passed": passed, "lock_time": lock_time, "dv": dv}


def test_figures_count_misses_and_pick_the_worst_in_either_order():
    results = [result(lock_time=2.1e-6, dv=-0.15), result(lock_time=2.6e-6, dv=0.05),
               result("unreachable", lock_time=None, dv=0.0), result("relock", passed=False)]
    for ordered in (results, results[::-1]):
        figures = logic.figures(ordered, 0)
        assert figures["failures"] == 1
        assert figures["cases"] == 4
        assert figures["unreachable_caught"] == 1
        assert figures["lock_us_max"] == pytest.approx(2.6)
        assert figures["locked_dv_max"] == pytest.approx(0.15)


def test_a_missed_unreachable_case_is_not_caught():
    figures = logic.figures([result(), result("unreachable", passed=False)], 0)
    assert figures["unreachable_caught"] == 0
    assert logic.figures([result()], 0)["unreachable_caught"] == 0


def test_no_results_fail():
    with pytest.raises(ValueError):
        logic.figures([], 0)


# RTL IN ICARUS

def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_lock_time_within_budget(tmp_path):
    seconds = logic.lock_time(logic.parameters("tt"), n=8, folder=tmp_path)
    assert 1.5e-6 < seconds < logic.LOCK_BUDGET


def test_rtl_synthesises_without_latches(tmp_path):
    sources = " ".join(str(path) for path in logic.RTL)
    log = tmp_path / "yosys.log"
    subprocess.run(["yosys", "-q", "-l", str(log), "-p", f"read_verilog -sv {sources}; synth -top bafra_logic"],
                   check=True, capture_output=True)
    text = log.read_text()
    assert "$_DLATCH" not in text and "Latch inferred" not in text
    assert not [line for line in text.splitlines() if line.startswith("Warning")]


def test_rtl_lints_clean():
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "bafra_logic", *map(str, logic.RTL)],
                   check=True, capture_output=True)
