"""ngspice decks for the BAFRA benches: includes, stimulus, runs and their checks."""

import argparse
import math
import os
import re
import resource
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STARTED = time.monotonic()     # a bench imports this module as it starts

# Netlists above the leaf cells, each after the cells it instantiates
HIERARCHY = ["ring", "pfd", "divider", "oscillator", "bafra"]

# Leaf-cell prefixes of each block, for the development stand-ins
BLOCK_CELLS = {
    "receiver": ["receiver"],
    "pfd": ["pfd_"],
    "pump": ["pump"],
    "filter": ["filter"],
    "ring": ["ring_"],
    "quadbuf": ["quadbuf"],
    "tapbuf": ["tapbuf"],
    "divider": ["div_"],
    "bias": ["bias"],
}

DONE = "BAFRA_RUN_DONE"
PROGRESS = "BAFRA_PROGRESS"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|too (few|many) parameters|no such (vector|command)")


# Crossings run once outside CI: process, supply and temperature apart from the locked corners
CROSSINGS = [
    {"name": "ss_hot", "process": "ss", "vdd": 0.665, "temp": 125, "params": {"rscale": 1.2, "cscale": 1.2, "wscale": 1.0}},
    {"name": "ff_cold", "process": "ff", "vdd": 0.735, "temp": -40, "params": {"rscale": 0.8, "cscale": 0.8, "wscale": 1.0}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 125, "params": {"rscale": 0.8, "cscale": 0.8, "wscale": 1.0}},
    {"name": "ss_fast_rc", "process": "ss", "vdd": 0.665, "temp": -40, "params": {"rscale": 0.8, "cscale": 0.8, "wscale": 1.0}},
    {"name": "ff_slow_rc", "process": "ff", "vdd": 0.735, "temp": 125, "params": {"rscale": 1.2, "cscale": 1.2, "wscale": 1.0}},
]


class SimulationError(RuntimeError):
    """A run that did not finish, or whose log holds an error."""


def corners():
    """Corner name to its settings, from the locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "bafra.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_settings(name):
    """Settings of a corner of the limits file or of a crossing."""
    known = corners() | {crossing["name"]: crossing for crossing in CROSSINGS}
    if name not in known:
        raise KeyError(f"unknown corner {name}; known: {', '.join(known)}")
    return known[name]


def development_header(corner_name):
    """A header like the sign-off one, for runs outside signoff."""
    corner = corner_settings(corner_name)
    models = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}[corner["process"]]
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/{models}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def development_cells(stand_ins=()):
    """The leaf netlists in build/, less the cells of blocks replaced by stand-ins."""
    skipped = [prefix for block in stand_ins for prefix in BLOCK_CELLS[block]]
    cells = sorted((ROOT / "build").glob("*.spice"))
    return [path for path in cells if not any(path.stem.startswith(prefix) for prefix in skipped)]


def includes(header, cells, stand_ins=()):
    """.include lines for the header, the leaf cells and the hierarchy, with stand-ins where asked."""
    lines = [f".include {header}"] + [f".include {path}" for path in cells]
    for name in HIERARCHY:
        if name in stand_ins:
            continue
        lines.append(f".include {ROOT / 'netlist' / (name + '.sp')}")
    for block in stand_ins:
        lines.append(f".include {ROOT / 'benches' / 'dev' / 'behavioural' / (block + '.sp')}")
    return lines


def smooth_clock(frequency, vdd, first, delay_at=None, delay=0.0, width=0.03):
    """B-source expression of a CMOS clock with smooth edges, rising first at first and late by delay after delay_at.

    A PWL edge's corners into the 200 ohm reference input stopped the settling run on 'timestep too small'
    at steps over 5 ps. The delay is applied in the low half-cycle after delay_at, where the clock is flat.
    """
    period = 1.0 / frequency
    phase = f"{frequency:.9g}*(time-{first:.9g})"
    if delay_at is not None:
        cycles = math.ceil((delay_at - first) / period)
        shift = first + (cycles - 0.25) * period
        phase += f"-{frequency * delay:.9g}*0.5*(1+tanh((time-{shift:.9g})/{period / 20:.6g}))"
    return f"{vdd:.6g}*(0.5+0.5*tanh(sin(2*pi*({phase}))/{width:g}))"


def run(deck_text, folder, name, progress=None):
    """Run one deck in folder. Raises SimulationError on any failure.

    progress, where given, is called with each line of the log that starts with PROGRESS, as the run
    writes it.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    log.unlink(missing_ok=True)
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    reported = 0
    while True:
        try:
            returncode = process.wait(timeout=5 if progress else None)
        except subprocess.TimeoutExpired:
            returncode = None
        if progress and log.exists():
            marks = [line for line in log.read_text(errors="replace").splitlines() if line.startswith(PROGRESS)]
            for line in marks[reported:]:
                progress(line[len(PROGRESS):].strip())
            reported = len(marks)
        if returncode is not None:
            break
    text = log.read_text(errors="replace") if log.exists() else ""
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck}")
    if match := ERRORS.search(text):
        raise SimulationError(f"{log}: {match.group(0).strip()}")
    if DONE not in text:
        raise SimulationError(f"{log} never reached the end of its run")


def progress_marks(stop, every):
    """.control lines that pause a transient every so often, so its log shows how far it has run.

    They go around the tran line: the stops before it, the resumes after it.
    """
    marks = [every * index for index in range(1, int(stop / every + 1e-9) + 1) if every * index < stop * (1 - 1e-9)]
    before = [f"stop when time = {mark:.6g}" for mark in marks]
    after = []
    for mark in marks:
        after += [f"echo {PROGRESS} {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns", "resume"]
    return before, after


def run_stepped(build, folder, name, step, factors=(1.0, 0.6, 0.36), progress=None):
    """Run the deck that build(step) writes, again at a shorter step where a too small time step stops it.

    Where such a run stops depends on where its steps fall, so a shorter step can run through. Returns
    the step that ran.
    """
    for factor in factors:
        try:
            run(build(step * factor), folder, name, progress)
            return step * factor
        except SimulationError:
            log = (Path(folder) / f"{name}.log").read_text(errors="replace")
            if "timestep too small" not in log.lower() or factor == factors[-1]:
                raise


def bench_arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file or crossing")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--stand-in", default="", help="development only: blocks to replace by behavioural stand-ins")
    return parser


def bench_setup(parser, name):
    """Run folder, include lines, supply and stand-ins, from signoff's environment or a development corner."""
    arguments = parser.parse_args()
    stand_ins = [block for block in arguments.stand_in.split(",") if block]
    if arguments.corner:
        try:
            corner_settings(arguments.corner)
        except KeyError as error:
            parser.error(error.args[0])
        folder = Path(arguments.folder or f"build/{name}/{arguments.corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(development_header(arguments.corner))
        (folder / ".spiceinit").write_text(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        vdd = corner_settings(arguments.corner)["vdd"]
        cells = development_cells(stand_ins)
    else:
        if stand_ins:
            parser.error("stand-ins are for development runs only")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, vdd = os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"])
        cells = [os.environ["SIGNOFF_NETLIST"]]
    return folder, includes(header, cells, stand_ins), vdd, stand_ins


def corner_scales(corner_name=None):
    """(rscale, cscale) of a development corner, or of signoff's corner from its environment."""
    if corner_name:
        params = corner_settings(corner_name)["params"]
        return float(params["rscale"]), float(params["cscale"])
    return float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"])


def cpu_seconds():
    """CPU time of this process and every child it waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def print_figures(figures):
    """Each figure as name = value, and the bench's wall time after its CPU time."""
    if "cpu_s" in figures:
        figures = dict(figures) | {"wall_s": time.monotonic() - STARTED}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
