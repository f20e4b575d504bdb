import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bafra.model.jitter import NoiseEstimate  # noqa: E402

BANDWIDTH = "bw_n{n}_{point}_mhz"
MARGIN = "pm_n{n}_{point}_deg"
POINTS = ("low", "lock", "high")  # the admitted reach's ends and the calibrated lock point
BANDWIDTH_LIMITS = (7.0, 14.0)    # MHz
MARGIN_LIMIT = 50.0               # degrees


def phase_noise(estimate, output, corner=None):
    """L (dBc/Hz) of each source and of the total, from a model noise estimate."""
    if not estimate.sources:
        raise ValueError("the estimate holds no source")
    title = f"Output phase noise by source at {estimate.carrier / 1e9:.2f} GHz"
    if corner:
        title += f", corner {corner}"
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=100)
    for name in estimate.sources:
        axes.semilogx(estimate.offset, estimate.ssb_dbc(name), linewidth=1, label=name)
    axes.semilogx(estimate.offset, estimate.ssb_dbc(), "k", linewidth=1.5,
                  label=f"total, {estimate.jitter() * 1e12:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"{title}\n(model estimate from .noise and impulse sensitivity)", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def divide_ratios(figures):
    found = {int(match.group(1)) for name in figures if (match := re.fullmatch(r"bw_n(\d+)_lock_mhz", name))}
    if not found:
        raise ValueError("no bandwidth figures")
    return sorted(found)


def bandwidth_and_margin(corners, output):
    """Bandwidth and phase margin over N, one line a corner at the calibrated lock point and a bar over the
    admitted reach, from each corner's figures (bw_n6_lock_mhz, pm_n6_low_deg and so on)."""
    if not corners:
        raise ValueError("no corner figures")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    for index, (corner, figures) in enumerate(corners.items()):
        ratios = divide_ratios(figures)
        try:
            bandwidth = np.array([[figures[BANDWIDTH.format(n=n, point=point)] for point in POINTS] for n in ratios])
            margin = np.array([[figures[MARGIN.format(n=n, point=point)] for point in POINTS] for n in ratios])
        except KeyError as missing:
            raise ValueError(f"corner {corner} lacks figure {missing}") from None
        if not (np.all(np.isfinite(bandwidth)) and np.all(np.isfinite(margin))):
            raise ValueError(f"corner {corner} holds a figure that is not finite")
        shifted = np.array(ratios) + 0.08 * (index - 1)
        for axes, values in ((top, bandwidth), (bottom, margin)):
            middle = values[:, 1]
            line, = axes.plot(shifted, middle, "o-", markersize=3, label=corner)
            axes.vlines(shifted, values.min(axis=1), values.max(axis=1), color=line.get_color(), linewidth=2, alpha=0.5)
    bottom.set_xticks(ratios)
    top.axhspan(*BANDWIDTH_LIMITS, color="0.9", zorder=0)
    bottom.axhline(MARGIN_LIMIT, color="0.5", linestyle=":")
    top.set_ylabel("bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("divide ratio N")
    top.set_title("Loop bandwidth and margin after trim (model)\n"
                  "points at the calibrated lock voltage, bars over the admitted reach", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# RUN FOLDERS

def read_noise(path):
    """A noise estimate from the model bench's noise.txt."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# carrier_hz "):
        raise ValueError(f"{path} is not a model bench noise file")
    carrier = float(lines[0].split()[2])
    names = lines[1].split()
    if names[0] != "offset_hz" or len(names) < 2:
        raise ValueError(f"{path} names no offset and sources")
    data = np.loadtxt(lines[2:], ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds rows that do not match its header")
    return NoiseEstimate(data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}, carrier)


def read_figures(path):
    """name = value figures printed in a bench's command.log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w]*) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not figures:
        raise ValueError(f"{path} holds no figures")
    return figures


def main(arguments):
    """model_plots noise FOLDER OUTPUT, or model_plots bandwidth FOLDER... OUTPUT (folders named by corner)."""
    if len(arguments) >= 3 and arguments[0] == "noise":
        phase_noise(read_noise(Path(arguments[1]) / "noise.txt"), arguments[2], Path(arguments[1]).name)
    elif len(arguments) >= 3 and arguments[0] == "bandwidth":
        folders = [Path(folder) for folder in arguments[1:-1]]
        bandwidth_and_margin({folder.name: read_figures(folder / "command.log") for folder in folders}, arguments[-1])
    else:
        raise SystemExit(main.__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
