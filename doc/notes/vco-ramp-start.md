# Oscillator runs from a supply ramp

`oscillator.measure_band` starts each run from an operating point with the ring, the buffers and the divider set by .ic. At ss (0.665 V, -40 C) that operating point is sometimes not found. The loop bench's preset met it in the corner sign-off run, at its forced run of band 19 for the worst offset seed (seed 5), with "timestep too small, initial timepoint" at xbias.otamirror. The cause is the one of the note on the cold operating point: Newton's iteration fails, not the circuit.

## Start

A run whose log shows that the operating point was not found ("initial timepoint", "transient op failed", or failed gmin or source stepping) is made again from a supply ramp, and so is every later run of the same point. `measure_band(..., ramp=True)` starts from the ramp at once.

- vdd, vcp and vcn rise from 0 V to their values over 20 ns, and the transient runs with `uic`.
- The only start state is 50 mV on ring node p1, the kick of the start-up bench.
- The run lasts 26 ns longer than the .ic run, and its waves are read from 26 ns on, with that time as their origin.
- fb has no known phase after a ramp, so the run holds 22 ring periods after the origin (the plan for an unknown divider state) rather than the short plan of the vco bench.
- The result has `ramped` set. Its fb edges count from the origin and are not the edges of the .ic start, which the loop's preset uses to place its first reference edge.

A unit test feeds the fallback a log with the "initial timepoint" message and checks that the second deck is the ramp deck and that the waves start at the origin.

## Runs on the failing case

All runs are development runs outside signoff on the schematic, at ss, band 19, N = 8, with the offsets of seed 5 on every transistor under Xosc and Xbias (596 alter lines), made with the ring start of the note on the divider start clock.

| Start | dV | f (GHz) | divided | counted | CPU |
|---|---|---|---|---|---|
| Operating point, probe first | +0.2 V | 3.7426 | yes | yes | 45.6 s |
| Operating point, probe first | -0.2 V | 2.9531 | yes | yes | 45.8 s |
| Supply ramp, forced, period and trip point given | +0.2 V | 3.8079 | yes | yes | 128.3 s |

In this tree the operating point of the case was found, so the fallback did not act. It was also found with the earlier ring start (stage 1 high) at -0.2 V, with the trip point and period that the preset passes, in the development netlists and in the sign-off run's concatenated netlist. Whether Newton's iteration converges depends on the order of the deck, as the cold operating point note found, so the loop bench's own deck was not reproduced here.

## Frequency after a ramp

The ramp run settles to a frequency about 1% above that of the .ic runs, and this is not resolved. At ss, band 19, dV = +0.2 V with no offsets:

| Start | f (GHz) | Cycle-to-cycle frequency over the window |
|---|---|---|
| Operating point, bias block in the deck | 3.5336 | rising from 3.520 to 3.538 GHz over 9 cycles |
| Operating point, bench sources at the bias block's operating point | 3.5453 | 3.540, then within 0.01% of 3.545 from the fourth cycle |
| Supply ramp, bias block in the deck | 3.5815 | within 0.01% from 22 ns to 29 ns |

With the seed 5 offsets the ramp gave 3.8079 GHz at +0.2 V against 3.7426 GHz from the operating point, 1.7% higher. Its ring frequency was within 0.1% from 20 ns to 29 ns, and fb rose every 2.10 ns (8 periods). A first ramp run of the case used the short plan of the .ic start and held only one fb edge after the origin, so it read `divided = False`. That is why a ramped run now takes the long plan.

The bias block with its .ic hint is still moving during a run of a few nanoseconds at ss, so an .ic run with the bias block in the deck reads the frequency low. The bench sources take the operating point without the hint. The ramp run settles higher still, which suggests that some node of the bias block (the start-up branch is a candidate, since at -40 C its leakage is tiny) is not at its operating point 6 ns after the ramp. Not run: a ramp run long enough to show the ring current reaching the operating-point value, and a comparison at tt.
