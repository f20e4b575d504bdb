"""Block testbenches of benches/dev at any corner or crossing, and the records of the crossings run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bafra import decks

ROOT = decks.ROOT
BENCHES = ROOT / "benches" / "dev"

# Include lines of a dev deck name their files through these, so a deck holds no path of one machine
PLACES = {
    "header": None,
    "build": ROOT / "build",
    "netlist": ROOT / "netlist",
    "behavioural": BENCHES / "behavioural",
}
PLACEHOLDER = re.compile(r"\{(\w+)\}")
INCLUDE = re.compile(r"(?i)^\s*\.(include|inc|lib)\s+(\S+)")
CORNER_LINE = re.compile(r"(?im)^\s*\.(temp|options?\s+temp)\b|^\s*\.param\s+[^\n]*\b(rscale|cscale|wscale)\s*=")

# Lines a bench reports as failed, besides ngspice's own errors. A warning that gmin or source stepping
# failed is left out, because the operating point may still converge. One that never converges aborts the run.
FAILED = re.compile(r"(?im)\bfailed\b|^\s*FAIL\b|^\s*FAILURES\s+[1-9]")
WARNING = re.compile(r"(?i)^\s*warning:")

# ngspice's progress lines, left out of the results
CHATTER = re.compile(r"^\s*(\*\*|Note:|Circuit:|Doing analysis at|Using (SPARSE|KLU)|No\. of Data Rows|Batch mode|"
                     r"Comments and warnings|Warning:|Supplies reduced|Trying gmin|gmin stepping|Starting (true )?gmin|"
                     r"Starting source stepping|source stepping|Total (analysis|elapsed|DRAM)|Circuit temperature|"
                     r"binary raw file|Reference value|Reset re-loads circuit|Operating point simulation skipped|"
                     r"now using transient initial|\.model\s|unrecognized parameter|" + decks.DONE + ")")


class DeckError(ValueError):
    """A dev deck that cannot be made portable."""


def bench_path(name):
    path = BENCHES / (name if name.endswith(".sp") else name + ".sp")
    if not path.exists():
        known = ", ".join(sorted(deck.stem for deck in BENCHES.glob("*.sp")))
        raise DeckError(f"no bench {name} in benches/dev; known: {known}")
    return path


def check_portable(text, name="deck"):
    """Refuse a deck that names an absolute path or sets its own corner."""
    for line in text.splitlines():
        if match := INCLUDE.match(line):
            if "{" not in match.group(2):
                raise DeckError(f"{name}: include without a placeholder: {line.strip()}")
    if match := CORNER_LINE.search(text):
        raise DeckError(f"{name}: corner line left in the deck: {match.group(0).strip()}")


def expand(text, places, name="deck"):
    """Deck text with the placeholders of its include lines replaced, and the end-of-run marker added."""
    lines = []
    for line in text.splitlines():
        if INCLUDE.match(line):
            def place(match):
                if match.group(1) not in places:
                    raise DeckError(f"{name}: unknown placeholder {match.group(0)} in {line.strip()}")
                return str(places[match.group(1)])
            line = PLACEHOLDER.sub(place, line)
        lines.append(line)

    # The marker goes before the last .endc, so a run that stops early never prints it
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise DeckError(f"{name}: no .control block")
    lines.insert(ends[-1], f"echo {decks.DONE}")
    return "\n".join(lines) + "\n"


def prepare(name, corner, folder):
    """Write the header, the .spiceinit and the expanded deck into folder; return the deck's path."""
    source = bench_path(name)
    text = source.read_text()
    check_portable(text, source.name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(decks.development_header(corner))
    (folder / ".spiceinit").write_text(
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    places = {key: os.path.relpath(value, folder) for key, value in PLACES.items() if value is not None}
    places["header"] = "header.spice"
    deck = folder / source.name
    deck.write_text(expand(text, places, source.name))
    return deck


def problems(text):
    """Every reason the log of a run counts as failed, first found first."""
    found = []
    if match := decks.ERRORS.search(text):
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        found.append(text[start:end if end >= 0 else len(text)].strip())
    for line in text.splitlines():
        if FAILED.search(line) and not WARNING.match(line) and line.strip() not in found:
            found.append(line.strip())
    if decks.DONE not in text:
        found.append("the run never reached its end")
    return found


def results(text):
    """The lines a bench prints, without ngspice's progress and operating-point tables."""
    kept, skipping, table = [], False, False
    for line in text.splitlines():
        if line.strip().startswith("Initial Transient Solution"):
            skipping, table = True, False
            continue
        if skipping:
            if line.strip().startswith("Node"):
                table = True
            elif table and not line.strip():
                skipping = False
            continue
        if not line.strip() or set(line.strip()) <= {"-"} or CHATTER.match(line):
            continue
        kept.append(line.rstrip())
    return kept


def run(name, corner, folder):
    """Run one dev bench at one corner. Returns its result lines; raises SimulationError on any failure."""
    deck = prepare(name, corner, folder)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent))
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    lines = results(text)
    (deck.parent / "results.txt").write_text("\n".join(lines) + "\n")
    if result.returncode != 0:
        raise decks.SimulationError(f"ngspice exited {result.returncode} on {deck}")
    if found := problems(text):
        raise decks.SimulationError(f"{log}: {found[0]}" + (f" (and {len(found) - 1} more)" if len(found) > 1 else ""))
    return lines


# RECORDS OF THE CROSSINGS RUN

def record(folder, label, command):
    """Run a command from the project's root, keep its output and write a status line. Never raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "output.txt", "w") as output, open(folder / "errors.txt", "w") as errors:
        try:
            code = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=output, stderr=errors).returncode
        except OSError as error:
            errors.write(f"{error}\n")
            code = -1
    if code == 0:
        status = "passed"
    else:
        lines = [line.strip() for line in (folder / "errors.txt").read_text(errors="replace").splitlines() if line.strip()]
        status = "failed: " + (lines[-1] if lines else f"exit code {code}")
    (folder / "status").write_text(f"{label}\n{status}\n")
    return status


def summary(top, statuses=()):
    """Collect the statuses given, or every one under top, into summary.md. Returns the number of failed runs."""
    top = Path(top)
    runs = [Path(path).parent for path in statuses] or sorted(path.parent for path in top.glob("*/*/status"))
    rows, sections, failed = [], [], 0
    for folder in runs:
        bench, corner = folder.parent.name, folder.name
        if (folder / "status").exists():
            label, status = ((folder / "status").read_text().splitlines() + ["", ""])[:2]
        else:
            label, status = f"{bench} at {corner}", "failed: no record of the run"
        if status != "passed":
            failed += 1
        rows.append(f"| {bench} | {corner} | {status.replace('|', '/')} |")
        output = (folder / "output.txt").read_text(errors="replace").rstrip() if (folder / "output.txt").exists() else ""
        sections += [f"## {bench} at {corner}", "", f"`{label}`: {status}", "", "```", output or "(no output)", "```", ""]
    text = ["# Crossings run", "", f"{len(runs)} runs, {failed} failed. Figures are from the schematic.", "",
            "| Bench | Corner | Status |", "|---|---|---|", *rows, "", *sections]
    (top / "summary.md").write_text("\n".join(text))
    return failed if runs else 1


def main(arguments=None):
    parser = argparse.ArgumentParser(description="dev benches at any corner or crossing, and crossings records")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("run", help="run one dev bench at one corner or crossing")
    bench.add_argument("bench")
    bench.add_argument("--corner", required=True)
    bench.add_argument("--folder")
    keep = commands.add_parser("record", help="run a command and record its status, always exiting 0")
    keep.add_argument("--folder", required=True)
    keep.add_argument("--label", required=True)
    keep.add_argument("run", nargs=argparse.REMAINDER)
    collect = commands.add_parser("summary", help="write summary.md from the records under a folder")
    collect.add_argument("folder")
    collect.add_argument("statuses", nargs="*", help="the status files of the runs; every one under folder if none")
    arguments = parser.parse_args(arguments)

    if arguments.command == "run":
        try:
            decks.corner_settings(arguments.corner)
        except KeyError as error:
            parser.error(error.args[0])
        folder = arguments.folder or ROOT / "build" / "dev" / Path(arguments.bench).stem / arguments.corner
        try:
            lines = run(arguments.bench, arguments.corner, folder)
        except (decks.SimulationError, DeckError) as error:
            results_file = Path(folder) / "results.txt"
            if results_file.exists():
                print(results_file.read_text(), end="")
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if arguments.command == "record":
        command = arguments.run[1:] if arguments.run[:1] == ["--"] else arguments.run
        if not command:
            parser.error("record needs a command after --")
        print(f"{arguments.label}: {record(arguments.folder, arguments.label, command)}")
        return 0
    failed = summary(arguments.folder, arguments.statuses)
    print(f"{arguments.folder}/summary.md: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
