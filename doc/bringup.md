# Closing the loop

We closed the loop first on behavioural stand-ins and then swapped in the transistor blocks one group at a time, at tt with N = 8. The stand-ins live in `benches/dev/behavioural/` and carry the same ports as the cells they replace. They are development decks only and never enter the product netlists. Each step is the loop bench run outside signoff:

```
python3 benches/loop.py --corner tt --folder build/loop/tt --stand-in receiver,pfd,divider
```

`--stand-in` names the blocks still behavioural. The bench refuses it under signoff. Every figure below is from the schematic with the named stand-ins, at tt, from one run of `benches/loop.py` each (the 200 ns settle, the 50 ps reference step and 300 ns more).

| Step | Stand-ins left | locked | Static phase error | Spur | Power | Preset | CPU |
|---|---|---|---|---|---|---|---|
| 1 | every block | 1 | 0.56 ps | -77 dBc | not meaningful | fixed 3.2 GHz stand-in | 31 s |
| 2 | all but filter and bias | 1 | 0.56 ps | -79 dBc | not meaningful | as step 1 | 244 s |
| 3 | receiver, detector, ring, buffers, divider | 1 | 0.53 ps | -82 dBc | not meaningful | as step 1 | 547 s |
| 4 | receiver, detector, divider | 1 | 0.70 ps | -80 dBc | 2.16 mW | band 11, code 31, dV -8 mV | 1158 s |
| 5 | none | 1 | 0.17 ps | -101 dBc | 2.38 mW | band 11, code 31, dV -8 mV | 1334 s |

In every step the measured reference step was 50.0 ps. Step 5 is the whole transistor loop. Its CPU time of 22 minutes is under the 30 minutes that would call for the two-run split, so the loop bench runs the whole transistor loop at every corner.

The failures met on the way have notes of their own: `loop-standin-ring.md` and `loop-divider-start.md` in `doc/notes/`.
