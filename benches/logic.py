#!/usr/bin/env python3
"""Logic bench: the RTL's cases around the behavioural analog side under cocotb, and the reset test in Icarus."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, logic  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "logic")).resolve()
    unknown = logic.reset_test(folder / "reset")
    results = logic.run(logic.cases(), folder / "cases")
    # signoff judges every "name = number" line, so a miss never prints one
    for result in results:
        if not result["passed"]:
            print(f"miss {result['name']}: {'; '.join(result['misses']).replace(' = ', ' ')}")
    decks.print_figures(logic.figures(results, unknown) | {"cpu_s": decks.cpu_seconds()})


if __name__ == "__main__":
    main()
