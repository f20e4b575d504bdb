"""The logic through the kit's OpenROAD flow: runs, routed timing at each corner, and the figures read from them."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
LAYOUT_SCRIPT = ROOT / "flow" / "layout.py"
DESIGN = "bafra_logic"
CORNERS = ("slow", "fast")
OUTPUTS = ("logs", "objects", "reports", "results")     # the flow's folders in its work folder

TIMING_LINE = re.compile(r"^bafra_timing (\S+) setup (\S+) hold (\S+)\s*$", re.MULTILINE)
LONGEST_SLACK = 1e-6        # s; anything larger is the timer's infinity, a corner with no path


class FlowError(RuntimeError):
    """A flow run that stopped, or a report that is missing or cannot be read."""


def stage_folder(work, kind):
    return Path(work) / kind / "asap7" / DESIGN / "base"


def flow_home():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set, so the flow cannot be found")
    return Path(os.environ["FLOW_HOME"])


def flow_command(*targets):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *targets]


def flow_environment(**extra):
    # Yosys's abc hangs on a long TMPDIR
    return os.environ | {"TMPDIR": "/tmp"} | extra


def run_logged(command, work, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(command[3:]) or 'flow'} stopped with exit {result.returncode} (log {log}):\n"
                        + "\n".join(tail))


# RUNS

def run_flow(work):
    """The whole stock flow, from the RTL to the merged GDS, in a work folder emptied first."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    run_logged(flow_command(), work, work / "flow.log", flow_environment())


def time_corner(work, corner):
    """Worst setup and hold slack of the routed design at one corner, in ns."""
    work = Path(work)
    log = work / f"timing_{corner}.log"
    command = flow_command("run", f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM=timing_{corner}")
    run_logged(command, work, log, flow_environment(BAFRA_CORNER=corner))
    return timing_slacks(log.read_text(errors="replace"), corner)


# REPORTS

def slack_ns(text, corner, kind):
    try:
        seconds = float(text)
    except ValueError:
        raise FlowError(f"{kind} slack at {corner} is not a number: {text!r}") from None
    if not math.isfinite(seconds) or abs(seconds) >= LONGEST_SLACK:
        raise FlowError(f"{kind} slack at {corner} is {text}: no constrained path")
    return seconds * 1e9


def timing_slacks(text, corner):
    """{"setup": ns, "hold": ns} from the one result line of flow/timing.tcl at that corner."""
    found = [match for match in TIMING_LINE.finditer(text) if match[1] == corner]
    if len(found) != 1:
        raise FlowError(f"expected one timing line for {corner}, found {len(found)}")
    match = found[0]
    return {"setup": slack_ns(match[2], corner, "setup"), "hold": slack_ns(match[3], corner, "hold")}


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return kind(value)


def route_violations(metrics):
    """Violations left after detailed routing."""
    count = metric(metrics, "detailedroute__route__drc_errors", int)
    if count < 0:
        raise FlowError(f"negative violation count {count}")
    return count


def design_size(metrics):
    """Standard cells (fill left out) and their share of the core, in percent."""
    cells = metric(metrics, "finish__design__instance__count__stdcell", int)
    utilisation = metric(metrics, "finish__design__instance__utilization")
    if cells <= 0 or not 0 < utilisation <= 1:
        raise FlowError(f"implausible design size: {cells} cells at utilisation {utilisation}")
    return cells, 100 * utilisation


def worst(slacks, kind):
    """The least slack of one kind over every corner timed."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no {kind} slack at {', '.join(missing)}")
    return min(slacks[corner][kind] for corner in CORNERS)


def figures(slacks, violations, cells, utilisation):
    """Judged figures first, then each corner's slacks and the design's size."""
    result = {
        "route_violations": violations,
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    return result | {"cells": cells, "utilisation_pct": utilisation}


# LAYOUT PICTURE

def draw_layout(work, picture):
    """A PNG of the routed GDS, drawn by KLayout in batch mode."""
    gds = stage_folder(work, "results") / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"no routed GDS {gds}")
    layers = flow_home() / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    picture = Path(picture).resolve()
    drawn = picture.with_suffix(".new.png")
    drawn.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-r", str(LAYOUT_SCRIPT), "-rd", f"gds={gds}", "-rd", f"layers={layers}",
               "-rd", f"picture={drawn}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not drawn.is_file():
        raise FlowError(f"klayout drew no picture: {result.stderr.strip()[-500:]}")
    drawn.replace(picture)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the routed layout's picture from a flow work folder")
    commands = parser.add_subparsers(dest="command", required=True)
    picture = commands.add_parser("picture", help="draw the routed GDS of a work folder as a PNG")
    picture.add_argument("work", help="work folder of a flow bench run (build/flow for make flow)")
    picture.add_argument("png")
    arguments = parser.parse_args(arguments)
    try:
        draw_layout(arguments.work, arguments.png)
    except FlowError as error:
        parser.exit(1, f"{error}\n")


if __name__ == "__main__":
    main()
