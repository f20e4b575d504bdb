#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow on ASAP7, then its routed timing at the slow and fast corners."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks, flow  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", flow.ROOT / "build" / "flow")).resolve()
    print(f"flow in {work}", flush=True)
    flow.run_flow(work)

    metrics = flow.stage_folder(work, "logs")
    violations = flow.route_violations(flow.read_metrics(metrics / "5_2_route.json"))
    cells, utilisation = flow.design_size(flow.read_metrics(metrics / "6_report.json"))

    slacks = {}
    for corner in flow.CORNERS:
        print(f"timing the routed design at the {corner} corner", flush=True)
        slacks[corner] = flow.time_corner(work, corner)

    # signoff judges every "name = number" line, so nothing is printed until every figure is read
    decks.print_figures(flow.figures(slacks, violations, cells, utilisation) | {"cpu_s": decks.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except flow.FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
