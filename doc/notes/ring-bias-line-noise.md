# Ring bias line noise

The jitter estimate misses its 4 ps row at ff, and the 3 ps stretch row at every corner, because the ring's two tail bias lines carry the bias cell's noise into all four cells at once.

## Cause

Each ring cell's switching tail and cross-pair tail take their gate voltages straight from the ring bias cell's switch and cross lines. The model bench reads the lines' noise voltage from .noise of the bias cell, and the differential output current per volt on each line from an ac run of one cell held at 16 points of its cycle. When a cell is fully steered, its tail current goes to one side, so noise on a tail line appears as differential output current. At tt the switch line carries 1.0e-16 V^2/Hz at 1 MHz (10 nV/rtHz, from a development run of the bench's bias-line deck at band 13) and a steered cell turns it into 3.3 mA/V. The same noise reaches all four cells, and its effective impulse sensitivity adds over the stages instead of averaging out.

| Corner | L(1 MHz), cells' own noise (dBc/Hz) | switch line | cross line | total | jitter_ps |
|---|---|---|---|---|---|
| tt | -83.8 | -82.1 | -84.3 | -78.5 | 3.77 |
| ss | -83.1 | -82.3 | -87.4 | -79.0 | 3.74 |
| ff | -84.7 | -79.4 | -83.4 | -77.1 | 4.08 |

The figures are estimates from the schematic, from `signoff sim signoff/bafra.toml model --corner CORNER` (tt and ff at commit 0c8918c, ss at commit 23a1ee6). The oscillator makes 3.6 to 4.0 ps of each total, and the pump, filter resistor and reference 0.6 to 0.9 ps together in quadrature.

## Fix

Not made. The two lines also carry the tuning, because the bias cell steers the tail current between the switching and cross pairs with dV and sets both lines from it. A low-pass filter on them is therefore a pole inside the loop, and with its corner below the 10 MHz loop bandwidth it would cost most of the phase margin. A corner far enough above the bandwidth (100 MHz costs about 6 degrees at 10 MHz) leaves the lines' noise between the bandwidth and that corner, where most of the jitter is. The cure is a quieter bias cell, with less noise current into the diodes that set the lines. It has not been tried.
