# Cold operating point: the named node is not the cause

On ss models at 0.665 V and -40 C, about half of the oscillator decks stop before their first time point with "Timestep too small; initial timepoint: trouble with node xbias.vgn", after gmin stepping, source stepping and the transient operating point have all failed. We traced it and found that the bias core is not the cause.

## What the runs show

Every run below is the deck that `oscillator.deck` writes, on the schematic netlists of commit 0964278 (the bias cell before its pump reference was rebuilt), cut to a 30 ps transient so that only the operating point is tested. "The 12 points" are the failing points at ss: band 3 at +0.25 V, bands 4 and 8 at both edges, and bands 5, 6, 9, 10, 11 and 14 at -0.25 V, plus band 7 at +0.25 V.

| Deck at ss, -40 C | Points | Failed |
|---|---|---|
| As written (ring, divider and bias .ic) | bands 0 to 14, both edges | 15 of 30 |
| Bias cell replaced by ideal sources | the 12 points | 5 |
| Divider .ic (q0 to q3) left out | the 12 points | 0 |
| Divider .ic left out | all 64 points | 4 (band 2 at -0.25 V, bands 18 and 25 at +0.25 V, band 27 at -0.25 V) |
| Divider and bias .ic left out | every other band, 16 points | 1 (band 6 at +0.25 V) |
| As written, with `uic` on the transient | the 4 points left above and band 4 at -0.25 V | 0 |

- In a failed run every node reads NaN, vdd and the supply's branch current included. The node named in the message is only the first node of the deck. With the Xosc line moved above Xbias, the same run names ibcp instead, and with the bias cell replaced by ideal sources it names ibring.
- The bias cell alone converges without any .ic at tt, ss, ff, ss 125 C and ff -40 C, with ibring into a 16-fin diode and ibcp into a copy of the pump's input devices. The rebuilt cell, with the ring's bias cell as the ibring load, converges the same way in all eight runs of the start-up bench.
- A failing run prints singular-matrix warnings at an internal node of the output device in divider stage 2 before gmin stepping starts.
- At ff and -40 C, 1 of 16 points fails with both the divider and bias .ic left out (band 0 at -0.25 V), and it converges with the bias .ic kept.

## Cause

The operating point fails in Newton's iteration, not in the circuit. At -40 C the leakage that holds many nodes is tiny, and the BSIM-CMG models loaded through OSDI have no step limiting, so one large step sends a device to a state whose result is not a number, and the linear solve spreads it to every node. The divider's forced start makes this far more likely, because it sets the TSPC stages into states that the rest of the deck must then meet. We did not find which device returns the first NaN.

## What follows

- The bias cell is not changed for this. The bias .ic (`bias_hint`) stays, because without it points fail at ss and at ff -40 C that converge with it.
- A deck that needs no operating point does not meet this at all. The start-up bench (`benches/startup.py`) ramps the supply from 0 V with `uic`, and the bias and the ring start by themselves at every corner and crossing (see the note on start-up from a supply ramp).
- The oscillator and loop decks should start the same way at the cold corners, or at least leave out the divider's .ic start there. That lives in the oscillator's deck code, outside the bias cell, and was not changed.

Not run: the whole vco bench at ss with either change, a full 64-point sweep at ff -40 C, and any loop deck.
