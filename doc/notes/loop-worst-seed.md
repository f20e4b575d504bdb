# Loop bench with the worst offset seed

The loop bench starts with the offset run over seeds 1 to 20, takes the worst part (the first failing seed, or else the largest zero-charge offset), measures its band, tuning and lock voltage with that part's offsets on the oscillator and bias devices, and then runs the settling run and the ten transistor cycles of `doc/notes/loop-settling-split.md` with its offsets on every transistor (912 devices).

## Runs on the merged detector

Development runs of `python3 benches/loop.py --corner tt|ss|ff` on commit d9365c6 (schematic, the three corners in parallel with other runs on the machine):

| Corner | Failing seeds | Worst part | Settling run | Transistor run |
|---|---|---|---|---|
| tt | 19 | seed 19, a reset that rests half way | not locked, offset -1.08 ns | error from 41 ps up to 322 ps, then back to 169 ps |
| ss | 10, 13, 15, 18, 19 | seed 10 | not locked, 33 slips | slips, error wraps |
| ff | none | seed 3, -28.3 ps | locked, 25.8 ps, spur -49.9 dBc, residue 0.18 ps | error from 53 ps down to 20 ps |

Every transistor run counted 8 ck0 edges in every feedback period. The bench took 1903, 2045 and 2108 CPU s at tt, ss and ff with nine runs sharing the 8 cores. Over the working seeds the loop bandwidth from the offset run's pump gain spans 7.55 to 13.14 MHz at tt, 5.08 to 12.62 MHz at ss and 9.47 to 15.28 MHz at ff, with at least 58.6 degrees of phase margin.

At ff every seed works, and the worst part locks with a static phase error of 25.8 ps against the 15 ps limit. The spread of the zero-charge offset over the seeds comes from the detector and the pump together, and the detector's share was not separated.

## Earlier runs

In the corner sign-off run of commit df7f11e the loop bench gave no loop figure at any corner. At tt the whole-loop run of 864 transistors did not finish within its 60-minute limit. At ss the preset's forced oscillator run found no operating point with seed 5's offsets, which the oscillator runs' supply-ramp fallback now covers (`doc/notes/vco-ramp-start.md`). At ff the loop run stopped at 0.1 ns at node ref, which was the detector's metastable operating point (`doc/notes/loop-settling-split.md`).

## Next steps

- A reset that regenerates. A trial with two more inverters after the reset driver changed the failing seeds at ss from five to four other ones and left seed 19 failing at tt (`doc/notes/pfd-latch-mismatch.md`).
- The static phase error of the working seeds, which reaches 25.8 ps at ff, and the gap of about 20 ps between the settled offsets of the settling run and the transistor run at ff, whose cause (the behavioural fb edge into its receiver is the first suspect) was not run down.
