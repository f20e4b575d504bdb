# Logic: a drift reserve that one band cannot give

The reach check kept 16/1024 at the low end and 10/1024 at the high end of a band for the ring to drift after calibration. Both figures came from one band (tt band 12) between 25 and 125 C and from the low supply, with the ring fed by an ideal 40 uA source. The specification's range is -40 to 125 C, in both directions.

## Measurement

The ring drift testbench now runs the ring on the bias block, at the lowest and the highest band each corner's calibration uses and at one band beyond each, over -40, 25 and 125 C, 0.665, 0.7 and 0.735 V and dV = -0.2, 0 and +0.2 V (`doc/ring-drift.md`, schematic). The band's ends at +-0.2 V move much more than its middle, because ibring rises by about 1.7 times from -40 to 125 C and the steering compresses the span when hot. From -40 to 125 C, at the supply pair that moves each end most the wrong way:

| Corner | Band | Low end (dV = -0.2 V) | High end (dV = +0.2 V) |
|---|---|---|---|
| tt | 6 | +14.3% | -9.5% |
| tt | 16 | +9.3% | -10.9% |
| ss | 12 | +10.0% | -11.2% |
| ss | 27 | +5.7% | -11.9% |
| ff | 0 | +19.8% | -4.2% |
| ff | 7 | +14.2% | -9.6% |

Cooling from 125 to -40 C widens every band, so it never narrows the reach.

## Why no reserve covers it

The ring also tunes far from straight. The ring shape testbench puts dV = 0 at 17 to 43% of a band's span, and the ring moves by under 1.5% between -0.2 and -0.25 V and by 0.7 to 5.4% between +0.2 and +0.25 V (`doc/ring-drift.md`). So the forced counts at +-0.2 V bound the reach the loop may use, and extrapolating them to +-0.25 V, as the check did, credited the low end with 0.7 to 5.9% it does not have. The widest band steps are at ff near N = 6, where bands 0 and 1 lie 10% apart at dV = 0 and each reaches -7.2% and +9.1% about it. With the room choice of note "Logic: band chosen with room before the gain windows", every target of the logic bench's sweeps still calibrates with a reserve of 15/1024 (1.5%) at each end, and not with 2% at both. A 1.5% reserve covers the hot drift of the worst band end (+19.8% at ff band 0) for about 12 C, and of the typical ends for 20 to 30 C.

## Fix

- The reach check uses the forced counts themselves, less 15/1024 at each end, and leaves out the lowest sixteenth of their span, where the ring's gain at ss falls below half its average.
- A loop that drifts beyond the reserve rails and slips, and the sequencer calibrates again on another band (note "Logic: calibration again after a slip or a timeout"). The clock stops for about 2.5 us while it does. STATUS bit 7 records it.
- The logic bench drifts each corner's worst sweep point from one temperature extreme to the other, both ways, with the measured band-end moves, and from a start set moved to that extreme. Drifts within the reserve must hold lock. Full-range drifts must end locked, after a new calibration where one ran (drift cases: 10 of 16 held lock without one, logic bench on the work tree of 2026-12-22).

Not fixed: the ring itself. Holding lock on one band over the whole range needs a band span wider than the drift of its ends, or a bias whose current does not rise 1.7 times from -40 to 125 C. It stays in signoff/pending as ring_temperature_drift. The trim also holds only at the calibration temperature: after a full-range drift at ff band 0 the counted gain differs by about 30% from the gain at calibration, so the bandwidth moves with it.
