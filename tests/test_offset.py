import numpy as np
import pytest

from bafra import offset
from bafra.measure import MeasureError

VDD = 0.7
SLOPE = 16e-6  # charge per second of lag
STEP = 0.5e-12
IDLE = 2e-9  # standing line current, which the offset must carry
IDLE_SHIFT_PS = IDLE * 2.5e-9 / SLOPE * 1e12


# SYNTHETIC RUN

def square(time, rises, high, low=0.0):
    """A clock that is high for half a period after each rise, with 30 ps edges."""
    value = np.full_like(time, low)
    for rise in rises:
        up = np.clip((time - rise) / offset.EDGE, 0, 1)
        down = np.clip((time - rise - offset.PERIOD / 2) / offset.EDGE, 0, 1)
        value += (high - low) * (up - down)
    return value


def synthetic_waves(lags, zero_lag, slope=SLOPE, skew=0.0):
    """A run whose pump charge is slope * (lag - zero_lag) in each cycle.

    skew delays the receiver outputs of the feedback against its pin, so the two offsets differ.
    """
    reference, feedback = offset.edge_times(lags)
    stop = len(lags) * offset.PERIOD + offset.PERIOD / 8
    time = np.arange(0.0, stop, STEP)
    current = np.full_like(time, IDLE)
    pulse = 40e-12
    for start, lag in zip(reference, lags):
        window = (time >= start + 100e-12) & (time < start + 100e-12 + pulse)
        current[window] += slope * (lag + skew - zero_lag) / pulse
    shifted = [rise + skew for rise in feedback]
    return {"time": time,
            "v(ref)": square(time, reference, VDD),
            "v(fb)": square(time, feedback, VDD),
            "refd": square(time, [rise + 10e-12 for rise in reference], 0.25, -0.25),
            "fbd": square(time, [rise + 10e-12 for rise in shifted], 0.25, -0.25),
            "i(vlines)": current}


def test_seed_figures_known_answer():
    lags = offset.schedule()
    figures = offset.seed_figures(synthetic_waves(lags, 3e-12), VDD, lags)
    assert figures["works"] is True
    assert figures["offset_ps"] == pytest.approx(3.0 - IDLE_SHIFT_PS, abs=0.05)
    assert figures["pin_offset_ps"] == pytest.approx(3.0 - IDLE_SHIFT_PS, abs=0.05)
    assert figures["icp_ua"] == pytest.approx(16.0, rel=0.01)


def test_seed_figures_negative_offset_and_receiver_skew():
    lags = offset.schedule()
    figures = offset.seed_figures(synthetic_waves(lags, -5e-12, slope=9e-6, skew=2e-12), VDD, lags)
    assert figures["offset_ps"] == pytest.approx(-5.0 - IDLE * 2.5e-9 / 9e-6 * 1e12, abs=0.05)
    assert figures["pin_offset_ps"] == pytest.approx(-7.0 - IDLE * 2.5e-9 / 9e-6 * 1e12, abs=0.05)
    assert figures["icp_ua"] == pytest.approx(9.0, rel=0.01)


def test_seed_figures_marks_a_reversed_part():
    lags = offset.schedule()
    figures = offset.seed_figures(synthetic_waves(lags, 0.0, slope=-SLOPE), VDD, lags)
    assert figures["works"] is False
    assert np.isnan(figures["offset_ps"])
    assert figures["icp_ua"] == pytest.approx(-16.0, rel=0.01)


def test_seed_figures_far_crossing_is_no_measurement():
    lags = offset.schedule()
    figures = offset.seed_figures(synthetic_waves(lags, 300e-12), VDD, lags)
    assert figures["works"] is False
    assert figures["offset_ps"] > 200.0


def test_seed_figures_weak_pump_is_no_part():
    lags = offset.schedule()
    figures = offset.seed_figures(synthetic_waves(lags, 0.0, slope=1e-6), VDD, lags)
    assert figures["works"] is False
    assert figures["icp_ua"] == pytest.approx(1.0, rel=0.01)


def test_seed_figures_after_a_ramp():
    lags = offset.schedule(ramp=True)
    assert lags[:offset.RAMP_CYCLES] == [0.0] * offset.RAMP_CYCLES
    figures = offset.seed_figures(synthetic_waves(lags, 1e-12), VDD, lags)
    assert figures["offset_ps"] == pytest.approx(1.0 - IDLE_SHIFT_PS, abs=0.05)


def test_schedule_ends_with_the_swept_lags():
    lags = offset.schedule()
    assert lags[-len(offset.STEPS):] == list(offset.STEPS)
    assert lags[:offset.SETTLE_CYCLES] == [0.0] * offset.SETTLE_CYCLES


# ZERO CROSSING

def test_zero_charge_offset_line():
    offsets = np.array([-8e-12, 0.0, 8e-12])
    assert offset.zero_charge_offset(offsets, SLOPE * (offsets - 2.5e-12)) == pytest.approx(2.5e-12, rel=1e-9)


def test_zero_charge_offset_either_order():
    offsets = np.array([-8e-12, 1e-12, 8e-12])
    charges = SLOPE * (offsets + 4e-12)
    forward = offset.zero_charge_offset(offsets, charges)
    backward = offset.zero_charge_offset(offsets[::-1], charges[::-1])
    assert forward == pytest.approx(-4e-12, rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_zero_charge_offset_rejects_a_reversed_pump():
    offsets = np.array([-8e-12, 0.0, 8e-12])
    with pytest.raises(offset.OffsetError):
        offset.zero_charge_offset(offsets, -SLOPE * offsets)


@pytest.mark.parametrize("offsets, charges", [([1e-12], [1e-16]),
                                               ([1e-12, 1e-12], [1e-16, 2e-16]),
                                               ([1e-12, 2e-12], [1e-16]),
                                               ([1e-12, np.nan], [1e-16, 2e-16])])
def test_zero_charge_offset_rejects_bad_input(offsets, charges):
    with pytest.raises(offset.OffsetError):
        offset.zero_charge_offset(offsets, charges)


# CYCLES

def test_cycle_charges_constant_and_pulse():
    time = np.arange(0.0, 10e-9, STEP)
    current = np.full_like(time, 2e-6)
    current[(time >= 3.0e-9) & (time < 3.05e-9)] += 10e-6
    charges = offset.cycle_charges(time, current, [0.625e-9, 3.125e-9])
    assert charges[0] == pytest.approx(5e-15, rel=1e-3)
    assert charges[1] == pytest.approx(5.5e-15, rel=1e-2)


def test_cycle_charges_outside_the_run():
    time = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(offset.OffsetError):
        offset.cycle_charges(time, np.zeros_like(time), [1.9e-9])


def test_cycle_offsets_sign_and_missing_edge():
    reference = np.array([0.625e-9, 3.125e-9])
    feedback = np.array([0.630e-9, 3.120e-9])
    assert offset.cycle_offsets(reference, feedback, reference) == pytest.approx([5e-12, -5e-12])
    with pytest.raises(offset.OffsetError):
        offset.cycle_offsets(reference, feedback[:1], reference)


# FILES AND SUMMARY

def test_collect_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset.collect(tmp_path, VDD, [1], offset.schedule())


def test_complete_reads_the_end_of_the_run(tmp_path):
    lags = offset.schedule()
    end = len(lags) * offset.PERIOD
    assert not offset.complete(tmp_path, 1, lags)
    (tmp_path / "offset_1.txt").write_text(f" time v(ref)\n 0 0\n {end / 2:.6e} 0\n")
    assert not offset.complete(tmp_path, 1, lags)
    (tmp_path / "offset_2.txt").write_text(f" time v(ref)\n 0 0\n {end * 1.01:.6e} 0\n")
    assert offset.complete(tmp_path, 2, lags)


def test_collect_missing_column_fails(tmp_path):
    (tmp_path / "offset_1.txt").write_text(" time v(ref)\n 0 0\n 1e-12 0\n")
    with pytest.raises(offset.OffsetError):
        offset.collect(tmp_path, VDD, [1], offset.schedule())


def test_worst_seed_either_order():
    results = [{"seed": 1, "offset_ps": 3.0, "icp_ua": 18.0}, {"seed": 2, "offset_ps": -6.0, "icp_ua": 19.0},
               {"seed": 3, "offset_ps": 5.0, "icp_ua": 17.0}]
    assert offset.worst_seed(results)["seed"] == 2
    assert offset.worst_seed(results[::-1])["seed"] == 2
    broken = {"seed": 4, "offset_ps": float("nan"), "icp_ua": 5.0, "works": False}
    assert offset.worst_seed(results + [broken])["seed"] == 4
    assert offset.worst_seed([broken] + results)["seed"] == 4
    with pytest.raises(offset.OffsetError):
        offset.worst_seed([])


def test_summary():
    results = [{"seed": 1, "offset_ps": 2.0, "icp_ua": 18.0}, {"seed": 2, "offset_ps": -4.0, "icp_ua": 20.0}]
    figures = offset.summary(results + [{"seed": 3, "offset_ps": float("nan"), "icp_ua": -3.0, "works": False}])
    assert figures["seeds_failing"] == 1
    assert figures["offset_worst_ps"] == -4.0
    assert figures["offset_worst_seed"] == 2
    assert figures["offset_mean_ps"] == pytest.approx(-1.0)
    assert figures["offset_sigma_ps"] == pytest.approx(np.sqrt(18.0))
    assert figures["icp_mean_ua"] == pytest.approx(19.0)
    assert figures["icp_sigma_pct"] == pytest.approx(100 * np.sqrt(2.0) / 19.0)


def test_seed_lines_reset_every_device():
    names = ["n.xpump.nbias", "n.xpfd.xup.nmtail"]
    matched = offset.seed_lines(names, 0)
    assert matched == ["alter n.xpump.nbias delvtrand=0", "alter n.xpfd.xup.nmtail delvtrand=0"]
    drawn = offset.seed_lines(names, 7)
    assert len(drawn) == 2 and drawn != matched
    assert drawn == offset.seed_lines(names[::-1], 7)[::-1]


def test_common_mode_loop_devices():
    names = ["n.xpump.nip0", "n.xpump.npcr", "n.xpump.nus0", "n.xpump.nrep", "n.xpfd.nip0", "n.xbafra.xpump.npmo7"]
    assert offset.common_mode_loop(names) == ["n.xpump.nip0", "n.xpump.npcr", "n.xbafra.xpump.npmo7"]


def test_matched_devices_draw_no_offset():
    names = ["n.xpump.nip", "n.xpump.nus0"]
    lines = offset.seed_lines(names, 4, matched={"n.xpump.nip"})
    assert lines[0] == "alter n.xpump.nip delvtrand=0"
    assert lines[1] != "alter n.xpump.nus0 delvtrand=0"
    assert offset.seed_lines(names, 4)[0] != lines[0]


def test_start_lines_put_the_plate_at_its_balance():
    ramped = offset.start_lines(0.7, True)
    assert ramped == [".ic v(vcp)=0.3500 v(vcn)=0.3500 v(xloadp.zero)=0.3500 v(xloadn.zero)=0.3500 "
                      "v(vcm)=0.3500 v(vcb)=0.3500"]
    held = offset.start_lines(0.7, False, plate=0.386)
    assert held[0].endswith(" v(vcb)=0.38600")


def test_start_lines_from_an_operating_point_need_the_plate():
    with pytest.raises(ValueError):
        offset.start_lines(0.7, False)


# LINE VOLTAGE

def deck_text(**options):
    text, _ = offset.offset_deck(["* models"], VDD, [1], 30, ["n.xpump.nbias"], plate=0.386, **options)
    return text


def test_default_deck_ties_the_lines():
    text = deck_text()
    assert "\nVlines vcp vcn 0\n" in text
    assert ".ic v(vcp)=0.3500 v(vcn)=0.3500 v(xloadp.zero)=0.3500 v(xloadn.zero)=0.3500 v(vcb)=0.38600" in text
    assert deck_text(dv=0.0) == text


def test_deck_holds_the_lines_apart():
    text = deck_text(dv=0.2)
    assert "\nVlines vcp vcn 0.2\n" in text
    assert ".ic v(vcp)=0.4500 v(vcn)=0.2500 v(xloadp.zero)=0.4500 v(xloadn.zero)=0.2500 v(vcb)=0.38600" in text
    below = deck_text(dv=-0.2)
    assert "\nVlines vcp vcn -0.2\n" in below
    assert ".ic v(vcp)=0.2500 v(vcn)=0.4500 v(xloadp.zero)=0.2500 v(xloadn.zero)=0.4500" in below


def test_ramped_start_keeps_vcm_in_the_middle():
    ramped = offset.start_lines(0.7, True, dv=0.1)
    assert ramped == [".ic v(vcp)=0.4000 v(vcn)=0.3000 v(xloadp.zero)=0.4000 v(xloadn.zero)=0.3000 "
                      "v(vcm)=0.3500 v(vcb)=0.3500"]


@pytest.mark.parametrize("dv", [float("nan"), 0.7, -0.9])
def test_line_voltage_outside_the_supply_fails(dv):
    with pytest.raises(ValueError):
        offset.start_lines(0.7, False, plate=0.386, dv=dv)
