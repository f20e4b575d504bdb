# Loop bench with the worst offset seed

The loop bench starts with the offset run over seeds 1 to 20, takes the worst part (the first failing seed, or else the largest zero-charge offset), measures its band, tuning and lock voltage with that part's offsets on the oscillator and bias devices, and then runs the settling run and the ten transistor cycles of `doc/notes/loop-settling-split.md` with its offsets on every transistor (912 devices).

## Runs on the detector that clears through its latch

Development runs of `python3 benches/loop.py --corner tt|ss|ff` on commit 66237d2 (schematic, the three corners in parallel with other runs on the machine), after the detector changes of `doc/notes/pfd-reset-through-latch.md`:

| Figure | tt | ss | ff |
|---|---|---|---|
| Failing offset-run seeds | 0 | 0 | 0 |
| Worst part | seed 4, +8.0 ps | seed 4, +13.8 ps | seed 4, +8.2 ps |
| Band, pump code, preset dV | 12, 16, -16.7 mV | 21, 19, +15.0 mV | 4, 23, -56.4 mV |
| locked (settling run) | 1 | 1 | 1 |
| phase_error_ps | 9.34 | 14.56 | 7.47 |
| spur_dbc | -78.7 | -79.7 | -70.4 |
| prestep_residue_ps | 2.33 | 1.51 | 1.44 |
| transistor_count_ok | 1 | 1 | 1 |
| transistor_correction_ok | 1 | 0 | 1 |
| power_mw | 2.56 | 1.85 | 3.49 |
| seed bandwidth, MHz | 7.62 to 13.17 | 6.57 to 12.58 | 9.30 to 15.40 |
| cpu_s | 1862 | 1902 | 2135 |

The worst part now locks at every corner, and its static phase error is inside 15 ps at every corner. At ss the transistor run starts 38.5 ps late, runs out to -81.0 ps over seven cycles and only then turns back, so the error still grows in the first of the last five cycles and the correction row misses. The transistor ring and bias at ss do not start on the settling run's fitted tuning, which the vco bench's note on ss also shows (`doc/notes/divider-oscillator-runs.md`).

These runs took 1862, 1902 and 2135 CPU s against the 1800 of the loop's budget. By the folders' times the offset run took about 520 s a corner, the preset 215 s at tt and 385 s at ff, the settling run about 850 s and the transistor run 260 to 360 s. We tried three ways to cut it:

- One settling cycle a seed in the offset run instead of two. Seeds 1, 3, 4 and 10 at tt and ss read the same zero-charge offset to 0.02 ps and the same pump gain to 0.1%, and the run is a quarter shorter. Kept.
- A maximum step of 7 or 10 ps in the settling run. Both stopped at the first time point with "timestep too small" at node ref, so the 5 ps limit stays.
- A later step for the pre-step residue was not tried, because it would lengthen the settling run.

With the first change the loop is expected near 1730, 1770 and 2000 CPU s, so ff stays over its budget (pending `cpu_budget`).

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

- The loop's CPU time at ff, where the preset's oscillator runs cost almost twice those at tt.
- The transistor run at ss, which needs the ring and bias to start on the fitted tuning, or a start that leaves them settled before the ten cycles.
- The pre-step residue, which needs the start transient to settle faster than the 150 ns before the step.
