"""CPU and wall time of each bench and fault run of a whole sign-off run, as a Markdown table."""

import json
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s|wall_s)\s*=\s*(\S+)\s*$", re.MULTILINE)
CORNERS = ("tt", "ss", "ff")


def bench_times(log):
    """(cpu_s, wall_s) that a bench printed in its command log; a figure it did not print is None."""
    found = dict(FIGURE.findall(Path(log).read_text(errors="replace")))
    return tuple(float(found[name]) if name in found else None for name in ("cpu_s", "wall_s"))


def runs(folder):
    """Every bench run below a spec folder, by (bench, corner)."""
    found = {}
    for log in sorted(Path(folder).glob("*/*/command.log")):
        found[(log.parent.parent.name, log.parent.name)] = bench_times(log)
    return found


def cell(times):
    if times is None:
        return ""
    cpu, wall = times
    text = "no cpu_s" if cpu is None else f"{cpu:.0f}"
    return text + ("" if wall is None else f" / {wall:.0f}")


def table(found, title):
    benches = sorted({bench for bench, _ in found})
    corners = [corner for corner in CORNERS if any(key[1] == corner for key in found)]
    others = sorted({corner for _, corner in found} - set(corners))
    columns = corners + others
    lines = [f"| {title} | " + " | ".join(columns) + " | CPU sum |", "|---" * (len(columns) + 2) + "|"]
    for bench in benches:
        row = [found.get((bench, corner)) for corner in columns]
        total = sum(times[0] for times in row if times is not None and times[0] is not None)
        lines.append(f"| {bench} | " + " | ".join(cell(times) for times in row) + f" | {total:.0f} |")
    return lines


def ledger(run):
    """Tables of CPU / wall seconds for the spec rows' benches and for each fault's runs, and the checks' wall time."""
    run = Path(run)
    report = json.loads((run / "report.json").read_text())
    lines = table(runs(run / "spec"), "Bench (CPU s / wall s)")
    total = sum(times[0] or 0.0 for times in runs(run / "spec").values())
    for fault in sorted(path.name for path in (run / "faults").iterdir() if path.is_dir()):
        found = runs(run / "faults" / fault / "run" / "spec")
        if found:
            lines += ["", *table(found, f"Fault {fault}")]
            total += sum(times[0] or 0.0 for times in found.values())
    checks = report["checks"]
    lines += ["", f"Spec check {checks['spec']['seconds']:.0f} s wall, faults check "
                  f"{checks['faults']['seconds']:.0f} s wall, {total / 60:.0f} CPU minutes printed by the benches."]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m bafra.ledger build/signoff/bafra")
    print(ledger(sys.argv[1]))
