"""Datasheet plots from a named bench run: tuning curves (vco) and the lock transient (loop)."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bafra import measure  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def printed_figures(run):
    """The 'name = value' lines that a command bench printed, from its log in the run folder."""
    log = Path(run) / "command.log"
    if not log.exists():
        raise measure.MeasureError(f"{log} is missing")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def tuning(runs, output):
    """Tuning curves of every band, a panel for each run folder (one a corner)."""
    figure, panels = plt.subplots(1, len(runs), figsize=(3.6 * len(runs), 3.8), dpi=100, sharey=True, squeeze=False)
    for run, axes in zip(runs, panels[0]):
        figures = printed_figures(run)
        bands = sorted({int(name[1:3]) for name in figures if re.fullmatch(r"b\d\d_oscillates", name)})
        if not bands:
            raise measure.MeasureError(f"no band figures in {run}/command.log")
        # A band that stops at either end has no line
        for band in bands:
            low, high = figures.get(f"b{band:02d}_low_ghz"), figures.get(f"b{band:02d}_high_ghz")
            if low is None or high is None:
                continue
            axes.plot([-0.25, 0.25], [low, high], "-", color=plt.cm.viridis(band / 31), linewidth=1)
        axes.axhspan(2.4, 4.0, color="0.9", zorder=0)
        axes.set_xlabel("differential control dV (V)")
        axes.set_title(f"corner {Path(run).name} (schematic)", fontsize=9)
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("output frequency (GHz)")
    figure.suptitle("Tuning curves, 32 bands", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def lock(run, output):
    waves = measure.read_wrdata(Path(run) / "settling.txt")
    time = waves["time"]
    reference = measure.crossings(time, waves["refd"], 0.0, "rise")
    feedback = measure.crossings(time, waves["fbd"], 0.0, "rise")
    edges, offsets = measure.phase_offsets(reference, feedback)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 6), dpi=100, sharex=True)
    top.plot(time * 1e9, waves["dv"] * 1e3, linewidth=0.6)
    top.set_ylabel("dV (mV)")
    if "cm" not in waves:
        raise measure.MeasureError(f"{run}/settling.txt holds no common mode")
    middle.plot(time * 1e9, waves["cm"] * 1e3, linewidth=0.6)
    middle.set_ylabel("lines' mean - vcm (mV)")
    top.set_title(f"Lock transient, N = 8, corner {Path(run).name}\n(settling run: behavioural oscillator, other blocks schematic)",
                  fontsize=9)
    bottom.plot(edges * 1e9, offsets * 1e12, ".", markersize=2)
    bottom.set_ylabel("detector offset (ps)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("runs", nargs="+", help="run folders of the bench (tuning takes one a corner)")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    if arguments.kind == "tuning":
        tuning(arguments.runs, arguments.output)
    elif len(arguments.runs) == 1:
        lock(arguments.runs[0], arguments.output)
    else:
        parser.error("the lock plot takes one run folder")


if __name__ == "__main__":
    main()
