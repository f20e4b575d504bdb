"""The typical-corner loop through signoff, with its progress as it runs, and the lock plot of its settling run."""

import subprocess
import sys
import time
from pathlib import Path

from bafra import plots

CONFIG = "signoff/bafra.toml"
RUN = Path("build/signoff/bafra.sim.loop/spec/loop/tt")
POLL = 10  # seconds between looks at the bench's notes


def follow(notes, shown):
    """Print the lines of the bench's notes not shown yet; returns how many there are now."""
    if not notes.exists():
        return shown
    lines = notes.read_text(errors="replace").splitlines()
    for line in lines[shown:]:
        print(line, flush=True)
    return len(lines)


def main():
    notes = RUN / "loop_notes.txt"
    notes.unlink(missing_ok=True)
    print("loop bench at tt through signoff: the offset run, the worst part's preset, then the settling and "
          "transistor runs side by side", flush=True)
    process = subprocess.Popen(["signoff", "sim", CONFIG, "loop", "--corner", "tt"], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    shown = 0
    while process.poll() is None:
        time.sleep(POLL)
        shown = follow(notes, shown)
    output = process.stdout.read()
    follow(notes, shown)
    print(output, end="", flush=True)

    # The plot needs the settling run's waves; a bench that stopped before them has failed
    waves = RUN / "settling.txt"
    if not waves.exists():
        print(f"no settling run in {RUN}; signoff exited {process.returncode}", file=sys.stderr)
        return process.returncode or 1
    output_path = Path("doc/plots/lock_tt.png")
    plots.lock(RUN, output_path)
    print(f"lock plot: {output_path}")
    # The job is the loop and its plot; the verdict on the rows is make test's
    if process.returncode:
        print(f"signoff exited {process.returncode}: a row above is missed or has no figure", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
