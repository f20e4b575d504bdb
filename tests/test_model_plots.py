import math
import sys
from pathlib import Path

import numpy as np

import pytest

from bafra import model_plots
from bafra.model import jitter, loop

NOMINAL = loop.Loop(icp=18.75e-6, gain=1.152e9, n=8, loop_filter=loop.Filter.nominal(), delay=60e-12)


def corner_figures(bandwidth, margin):
    figures = {}
    for n in range(6, 11):
        for spread, point in zip((0.7, 1.0, 1.8), model_plots.POINTS):
            figures[model_plots.BANDWIDTH.format(n=n, point=point)] = (bandwidth + 0.1 * n) * spread
            figures[model_plots.MARGIN.format(n=n, point=point)] = margin - 0.2 * n - spread
    return figures


def test_phase_noise_plot_is_written(tmp_path):
    estimate = jitter.estimate(NOMINAL, lambda offset: jitter.isf_phase_noise(offset, 0.4, 4e-23, 2e-15, stages=4),
                               2e-24)
    output = tmp_path / "noise.png"
    model_plots.phase_noise(estimate, output)
    assert output.stat().st_size > 10_000


def test_phase_noise_plot_needs_a_source(tmp_path):
    empty = jitter.NoiseEstimate(jitter.offsets(), {}, 3.2e9)
    with pytest.raises(ValueError):
        model_plots.phase_noise(empty, tmp_path / "noise.png")


def test_bandwidth_plot_is_written(tmp_path):
    corners = {"tt": corner_figures(10, 62), "ss": corner_figures(8, 58), "ff": corner_figures(12, 64)}
    output = tmp_path / "bandwidth.png"
    model_plots.bandwidth_and_margin(corners, output)
    assert output.stat().st_size > 10_000


def test_divide_ratios_are_read_from_the_names():
    assert model_plots.divide_ratios({"bw_n10_lock_mhz": 9.0, "bw_n6_lock_mhz": 11.0, "bw_n7_high_mhz": 14.0,
                                       "pm_n6_lock_deg": 60.0}) == [6, 10]


@pytest.mark.parametrize("case", ["missing margin", "nan", "no corner", "no figures"])
def test_bandwidth_plot_rejects_garbled_figures(tmp_path, case):
    corners = {"tt": corner_figures(10, 62)}
    if case == "missing margin":
        del corners["tt"]["pm_n8_high_deg"]
    elif case == "nan":
        corners["tt"]["bw_n7_low_mhz"] = math.nan
    elif case == "no corner":
        corners = {}
    else:
        corners["ss"] = {"cpu_s": 3.0}
    with pytest.raises(ValueError):
        model_plots.bandwidth_and_margin(corners, tmp_path / "bandwidth.png")


def test_noise_file_round_trip_and_garbled_files_fail(tmp_path):
    from bafra.model.jitter import NoiseEstimate
    offset = np.logspace(4, 8, 20)
    estimate = NoiseEstimate(offset, {"reference": 1e-15 / offset, "oscillator": 1e-9 / offset ** 2}, 3.2e9)
    path = tmp_path / "noise.txt"
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model as bench
    bench.write_noise(path, estimate)
    read = model_plots.read_noise(path)
    assert read.carrier == pytest.approx(3.2e9)
    assert read.jitter() == pytest.approx(estimate.jitter(), rel=1e-5)
    assert read.jitter("oscillator") == pytest.approx(estimate.jitter("oscillator"), rel=1e-5)

    path.write_text("offset_hz reference\n1 2\n")
    with pytest.raises(ValueError):
        model_plots.read_noise(path)


def test_figures_are_read_from_a_command_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: something\nbw_n6_mhz = 9.5\npm_n6_deg = 62\n")
    assert model_plots.read_figures(log) == {"bw_n6_mhz": 9.5, "pm_n6_deg": 62.0}
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        model_plots.read_figures(log)
