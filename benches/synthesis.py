#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bafra import decks  # noqa: E402
from bafra.model import loop, synthesis  # noqa: E402

# WORKED EXAMPLE
# "Design of Frequency Synthesizer for GPS Applications", sections 3.6 and 3.7. Its omega_n = 300 kHz is
# the crossover in Hz and its C1 is the shunt capacitor: that reading puts the published filter within 5%
# and 1 degree. Read as rad/s, the synthesis gives capacitors near 40 times larger, and with C1 in series
# the published filter keeps about 1 degree of margin.
FREF = 25e6
N = 64
ICP = 45e-6
GAIN = 400e6              # Hz/V
BANDWIDTH = 300e3
MARGIN = 60.0
PUBLISHED = loop.Filter(r=6.8e3, c=303e-12, c2=22e-12)

# The document's open-loop gain (section 3.6) has no sampling or circuit delay and its filter values come
# from it, so both filters are checked on the model's forward gain without sampling or delay.


def main():
    designed = synthesis.synthesize(ICP, GAIN, N, FREF, BANDWIDTH, MARGIN)
    unity, margin = loop.continuous_crossover(ICP, GAIN, N, designed, fref=FREF)
    published_unity, published_margin = loop.continuous_crossover(ICP, GAIN, N, PUBLISHED, fref=FREF)
    print(f"synthesised filter: R {designed.r / 1e3:.3f} kOhm, C {designed.c * 1e12:.1f} pF, "
          f"C2 {designed.c2 * 1e12:.2f} pF; crossover {unity / 1e3:.2f} kHz, margin {margin:.2f} deg (model)")
    print(f"published filter: crossover {published_unity / 1e3:.2f} kHz, margin {published_margin:.2f} deg (model)")
    decks.print_figures({
        "bw_error_pct": 100 * abs(unity / BANDWIDTH - 1),
        "pm_error_pct": 100 * abs(margin / MARGIN - 1),
        "published_bw_error_pct": 100 * abs(published_unity / BANDWIDTH - 1),
        "published_pm_error_deg": abs(published_margin - MARGIN),
        "cpu_s": decks.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
