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
    assert model.gain(11) == pytest.approx((model.tuning(11, logic.FORCED) - model.tuning(11, -logic.FORCED)) / 0.4)


def test_tuning_passes_through_the_measured_shape():
    first = [0.0, 0.01, 0.02, 0.04, 0.1, 0.2, 0.35, 0.55, 0.75, 0.95, 1.0]
    second = [0.0, 0.03, 0.06, 0.1, 0.2, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0]
    params = logic.parameters("ss") | {"shape_bands": [11, 13], "shape": [first, second]}
    model = logic.Analog(params)
    low, high = params["band_low_ghz"][11] * 1e9, params["band_high_ghz"][11] * 1e9
    for dv, share in zip(logic.SHAPE_DV, first):
        assert model.tuning(11, dv) == pytest.approx(low + share * (high - low))
    assert model.tuning(11, 0.125) == pytest.approx(low + 0.65 * (high - low))
    assert model.tuning(11, 0.4) == pytest.approx(high)
    low, high = params["band_low_ghz"][12] * 1e9, params["band_high_ghz"][12] * 1e9
    assert model.tuning(12, 0.0) == pytest.approx(low + 0.3 * (high - low))
    assert logic.shape(params, 2) == first and logic.shape(params, 30) == second


def test_tuning_without_a_shape_is_straight():
    params = {key: value for key, value in logic.parameters("tt").items() if not key.startswith("shape")}
    model = logic.Analog(params)
    assert model.tuning(11, 0.0) == pytest.approx((model.tuning(11, -0.25) + model.tuning(11, 0.25)) / 2)
    assert model.tuning(11, 0.1) - model.tuning(11, 0.0) == pytest.approx(model.tuning(11, 0.0) - model.tuning(11, -0.1))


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


def in_phase_model():
    """An unpumped ring at exactly N * fref whose fb rises on the reference edges, half a period after each step."""
    model = settled_model()
    model.scale = 8 * logic.FREF / model.tuning(11, 0.0)
    model.fb_phase, model.pairing = 0.5, 0
    assert model.step(CONTROLS | {"icp": 0})[0] == [logic.PERIOD_FS // 2]
    return model


def test_late_step_beyond_half_a_period_leaves_one_period_without_fb():
    model = in_phase_model()
    model.shift(-0.6)
    assert model.step(CONTROLS | {"icp": 0})[0] == []
    assert model.step(CONTROLS | {"icp": 0})[0] == [logic.PERIOD_FS // 10]
    assert model.phase_error == pytest.approx(0.6)
    assert model.slips == 0


def test_early_step_beyond_half_a_period_sends_two_whole_fb_pulses():
    model = in_phase_model()
    model.shift(0.6)
    rises = model.step(CONTROLS | {"icp": 0})[0]
    assert rises == [round(logic.PERIOD_FS * 0.5 / 1.6), round(logic.PERIOD_FS * 1.5 / 1.6)]
    assert rises[1] - rises[0] > logic.PERIOD_FS / 2      # fb's high time
    assert model.step(CONTROLS | {"icp": 0})[0] == [round(logic.PERIOD_FS * 0.9)]
    assert model.phase_error == pytest.approx(-0.6)


def test_step_within_half_a_period_keeps_one_fb_rise_a_period():
    model = in_phase_model()
    model.shift(0.4)
    assert len(model.step(CONTROLS | {"icp": 0})[0]) == 1
    assert len(model.step(CONTROLS | {"icp": 0})[0]) == 1
    assert model.phase_error == pytest.approx(-0.4)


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


def test_sequencer_parameters_come_from_the_rtl(tmp_path, monkeypatch):
    rtl = logic.sequencer_parameters()
    assert rtl["GAIN_WINDOW"] == trim.GAIN_WINDOW
    assert 0 < rtl["RESERVE_UP"] < 1024 and 0 < rtl["RESERVE_DOWN"] < 1024
    broken = tmp_path / "sequencer.sv"
    broken.write_text(logic.SEQUENCER.read_text().replace("RESERVE_UP", "RESERVE_ABOVE"))
    monkeypatch.setattr(logic, "SEQUENCER", broken)
    with pytest.raises(ValueError):
        logic.sequencer_parameters()


def test_limits_are_the_forced_settings_less_the_reserves():
    params = logic.parameters("tt")
    rtl = logic.sequencer_parameters()
    model = logic.Analog(params)
    low, high = logic.limits(params, 11)
    forced_low, forced_high = model.tuning(11, -logic.FORCED), model.tuning(11, logic.FORCED)
    assert high == pytest.approx(forced_high * (1 - rtl["RESERVE_DOWN"] / 1024))
    assert low == pytest.approx((forced_low + (forced_high - forced_low) / 16) * (1 + rtl["RESERVE_UP"] / 1024))
    assert low < model.tuning(11, 0.0) < high
    assert logic.limits(params, 11, 1.01)[1] == pytest.approx(1.01 * high)


def test_room_band_takes_the_band_with_more_room_either_side():
    params = logic.parameters("tt")
    rtl = logic.sequencer_parameters()
    model = logic.Analog(params)
    up = (1 + rtl["SPAN_UP"] / 1024) * (1 - rtl["RESERVE_DOWN"] / 1024)
    down = (1 - rtl["SPAN_DOWN"] / 1024) * (1 + rtl["RESERVE_UP"] / 1024)
    lower, upper = 11, 12
    centre_low, centre_high = model.tuning(lower, 0.0), model.tuning(upper, 0.0)
    for share in (0.02, 0.3, 0.5, 0.7, 0.98):
        target = centre_low + share * (centre_high - centre_low)
        scale = 8 * logic.FREF / target
        assert logic.bracket(params, 8, scale) == (lower, upper)
        room_low = min(centre_low * up - target, target - centre_low * down)
        room_high = min(centre_high * up - target, target - centre_high * down)
        assert logic.room_band(params, 8, scale) == (upper if room_high > room_low else lower)
    # the nearer band is not always the one with more room
    assert logic.room_band(params, 8, 8 * logic.FREF / (0.4 * centre_low + 0.6 * centre_high)) == lower


def test_edge_targets_sit_beyond_the_count_resolution():
    params = logic.parameters("ss")
    scales = logic.edge_scales(params, 10)
    margin = logic.EDGE_MARGIN + logic.reach_resolution(10)
    assert logic.reach_resolution(10) == pytest.approx(1 / 640)
    high = logic.limits(params, 31)[1]
    assert 10 * logic.FREF / (high * scales[("top", "inside")]) == pytest.approx(1 - margin)
    assert 10 * logic.FREF / (high * scales[("top", "outside")]) == pytest.approx(1 + margin)
    assert logic.accepted(params, 10, 31, scales[("top", "inside")])
    assert not logic.accepted(params, 10, 31, scales[("top", "outside")])


def test_end_drifts_take_the_nearest_measured_band():
    params = {"drift_bands": [5, 6, 16, 17], "drift_cold_to_hot": [[0.0, 0.1, 0.0, -0.1], [0.0, 0.2, 0.0, -0.2],
                                                                   [0.0, 0.3, 0.0, -0.3], [0.01, 0.4, 0.02, -0.4]]}
    assert logic.end_drifts(params, 0, "cold_to_hot") == ((0.0, 0.0), (0.1, -0.1))
    assert logic.end_drifts(params, 15, "cold_to_hot") == ((0.0, 0.0), (0.3, -0.3))
    assert logic.end_drifts(params, 31, "cold_to_hot") == ((0.01, 0.02), (0.4, -0.4))
    with pytest.raises(KeyError):
        logic.end_drifts(params, 5, "hot_to_cold")


def test_drift_case_starts_at_one_extreme_and_moves_to_the_other():
    params = logic.parameters("tt") | {"drift_bands": [11], "drift_cold_to_hot": [[-0.05, 0.10, 0.02, -0.04]]}
    start, scale, drifts = logic.drift_case(params, "tt", 8, "cold_to_hot")
    assert start["band_low_ghz"][3] == pytest.approx(params["band_low_ghz"][3] * 0.95)
    assert start["band_high_ghz"][3] == pytest.approx(params["band_high_ghz"][3] * 1.02)
    assert drifts == pytest.approx((1.10 / 0.95 - 1, 0.96 / 1.02 - 1))
    assert scale in logic.sweep_scales(start, 8)


def test_drift_within_the_reserve_scales_the_harmful_end_to_it():
    rtl = logic.sequencer_parameters()
    up, down = rtl["RESERVE_UP"] / 1024, rtl["RESERVE_DOWN"] / 1024
    low, high = logic.within_reserve((4 * up, -2 * down))
    assert low == pytest.approx(up) and high == pytest.approx(-down / 2)
    low, high = logic.within_reserve((up / 2, -3 * down))
    assert low == pytest.approx(up / 6) and high == pytest.approx(-down)
    assert logic.within_reserve((-0.1, 0.1)) == (-0.1, 0.1)


def test_recovery_cases_step_beyond_half_a_period_both_ways():
    listed = {case.name: case for case in logic.cases()}
    for name in ("slip_tt_n8", "slip_ss_n10"):
        steps = listed[name].extra["steps"]
        assert len(steps) == 3 and all(abs(step) > 0.5 for step in steps)
        assert {math.copysign(1, step) for step in steps} == {-1, 1}
    assert {"loss_tt_n8", "loss_ss_n10"} <= set(listed)


def test_forced_start_cases_sit_at_the_top_of_band_31():
    params = logic.parameters("ss")
    for n in (6, 10):
        case = next(case for case in logic.cases() if case.name == f"start_top_ss_n{n}")
        assert case.extra["budget"] < logic.LOCK_BUDGET
        assert logic.room_band(params, n, case.scale) == case.expect_band == 31
        assert logic.calibrates(params, n, case.scale)
        high = logic.limits(params, 31, case.scale)[1]
        assert n * logic.FREF / high == pytest.approx(1 - logic.reach_resolution(n) - logic.START_DEPTH)


def test_unreachable_targets_sit_just_beyond_reach():
    params = logic.parameters("ff")
    scales = logic.unreachable_scales(params, 10)
    top = params["band_high_ghz"][-1] * 1e9 * scales["above"]
    bottom = params["band_low_ghz"][0] * 1e9 * scales["below"]
    assert 10 * logic.FREF / top == pytest.approx(1.0005)
    assert bottom / (10 * logic.FREF) == pytest.approx(1 / 0.9995)


# FIGURES

def result(kind="lock", passed=True, lock_time=2e-6, dv=0.1, name="case", held=None):
    return {"kind": kind, "passed": passed, "lock_time": lock_time, "dv": dv, "name": name, "held": held}


def test_figures_count_misses_and_pick_the_worst_in_either_order():
    results = [result(lock_time=2.1e-6, dv=-0.15), result(lock_time=2.6e-6, dv=0.05),
               result("unreachable", lock_time=None, dv=0.0), result("relock", passed=False),
               result("drift", name="drift_cold_to_hot_tt_n6", held=False),
               result("drift", name="drift_hot_to_cold_tt_n6", held=True),
               result("drift", name="drift_reserve_cold_to_hot_tt_n6", held=True)]
    for ordered in (results, results[::-1]):
        figures = logic.figures(ordered, 0)
        assert figures["failures"] == 1
        assert figures["cases"] == 7
        assert figures["unreachable_caught"] == 1
        assert figures["lock_us_max"] == pytest.approx(2.6)
        assert figures["locked_dv_max"] == pytest.approx(0.15)
        assert (figures["drift_cases"], figures["drift_held"]) == (2, 1)


def test_figures_without_a_lock_leave_the_lock_figures_out():
    figures = logic.figures([result("unreachable", lock_time=None)], 0)
    assert "lock_us_max" not in figures and "locked_dv_max" not in figures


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
