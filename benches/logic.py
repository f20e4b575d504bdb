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
    listed = logic.cases()
    results = logic.run(listed, folder / "cases")

    for result in results:
        if not result["passed"]:
            print(f"miss {result['name']}: {'; '.join(result['misses'])}")
    unreachable = [result for result in results if result["kind"] == "unreachable"]
    locks = [result["lock_time"] for result in results
             if result["kind"] in ("lock", "sweep") and result["lock_time"] is not None]
    swings = [abs(result["dv"]) for result in results if result["kind"] in ("lock", "sweep")]
    figures = {
        "failures": sum(not result["passed"] for result in results),
        "unreachable_caught": int(bool(unreachable) and all(result["passed"] for result in unreachable)),
        "unknown_outputs": unknown,
        "cases": len(results),
        "lock_us_max": max(locks) * 1e6 if locks else -1.0,
        "locked_dv_max": max(swings) if swings else -1.0,
        "cpu_s": decks.cpu_seconds(),
    }
    decks.print_figures(figures)


if __name__ == "__main__":
    main()
