# Loop bench with the worst offset seed

The loop bench now starts with the offset run over seeds 1 to 20, takes the worst part, measures its band, gain and lock voltage with that part's offsets on the oscillator and bias devices, and runs the whole loop with its offsets on every transistor (864 devices). In the corner sign-off run (commit df7f11e, schematic) it gave no loop figure at any corner.

| Corner | Worst part | Where it stopped | Cause |
|---|---|---|---|
| tt | seed 5, a detector flop that stays set (zero-charge offset 1071 ps) | the loop run was still going when this note was written | the flop latch of `doc/notes/pfd-latch-mismatch.md` |
| ss | seed 5 | preset, forced run at band 19 and dV = -0.2 V: "timestep too small, initial timepoint" at xbias.otamirror | the cold operating point of `doc/notes/bias-cold-operating-point.md`, now with offsets drawn |
| ff | seed 5 | the loop run at 0.1 ns: "timestep too small" at node ref | not found; the first loop's trial at the old ff corner stopped the same way at 0.45 ns |

The offset run itself worked at every corner, with 9, 11 and 9 failing seeds at tt, ss and ff.

Fixes, in order:

- The detector flops must clear in every seed. The resistor-only flop load of the latch note recovered 6 of 10 failing seeds in a netlist trial.
- The preset's oscillator runs at ss should start from a supply ramp with `uic`, as the start-up and detector benches do, since the failing point is the operating point and not the circuit.
- The stop at node ref needs its own look. The node joins the 200 ohm source resistor, a receiver gate and 0.15 fF of wire, so its time constant is about 30 fs, and a step there is the first candidate.
