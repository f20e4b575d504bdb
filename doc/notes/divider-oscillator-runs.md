# Oscillator runs: CPU time of the vco bench

The vco bench makes one run for each end of each band, 64 runs a corner, split over two workers that each take one control voltage and go up the bands. Before the sweep, an operating point of the bias block driving the ring's own bias cell through a 0 V meter gives the ring current and vbn at the corner (41.23 µA and 0.3388 V at tt). Every run then feeds ibring from a bench current source and vbn from a bench voltage source at those values, so the bias block's 164 transistors stay out of the 64 transients and each run holds the 432 transistors of the oscillator. The bench prints both values (`ring_current_ua`, `vbn_v`).

Every run starts from the operating point with the ring, the buffers' coupled inputs, the divider, the counter and the retiming flip-flop set by .ic, and stage 1 of the ring low so that the divider clock starts low. Its step is a fiftieth of the band's period, at most 5 ps, and its length follows an estimate of the band's period and of fb's first edge, both from the band below. Band 0 is planned from a 4 ns probe run and lasts 11 periods. Every later run stops 8.6 periods after the first fb edge of the band below, and never before 9 periods. The frequency is taken from the ring crossings after 2 periods. fb and ckcnt are counted against the ring cycles at 0.2, 0.5 and 0.8 of vdd, from the first whole period of N clocks to the end of the run, so each run judges one whole fb period and two ckcnt periods. A point whose count fails in a shortened run is run again at the full 11 periods, so a late edge never reads as a divider fault.

## Buffer start

The quadrature and tap buffers take the ring through a coupling capacitor into an inverter that biases itself through 2 Mohm, about 3 ns. In the operating point every such input sits at its trip point, while the ring starts at the top or bottom of its swing, so for about 1 ns the inputs swung on one side of the trip point only. ck0 first crossed vdd/2 1.0 ns after the start at band 31, and the divider clock was upset for its first clocks, so the first fb period was wrong and the count could only be judged after up to 13 clocks (22 cycles a run).

The probe run now reads the trip point from its operating point (0.332 V at tt, 0.317 V at ss), and every later run sets each coupled input by .ic to the trip point plus 0.85 of its ring node's start level less vdd - 0.125 V, the middle of a 0.25 V swing. At tt the ring period is within 0.25% from the first cycle and about 0.01% from the third, ck0 toggles from the first cycle, and fb rises within the first ring cycle and then every 8 cycles (band 0 at dV = -0.25 V and band 31 at +0.25 V, development runs outside signoff).

Where the ring swings much less than 0.25 V the inputs start off centre. Taking the middle from the ring's mean level in the run before was tried, but then the first transient step failed ("timestep too small; initial timepoint") at ss in band 5 at dV = +0.25 V and at tt in one band at +0.25 V, so it was dropped.

## Where the time goes

Measured at tt with ngspice's `rusage` on single runs of band 0 at dV = -0.25 V, 11 periods at 5 ps (development runs outside signoff, schematic):

| Deck | Transient iterations | Points | CPU |
|---|---|---|---|
| Bias block in the deck | 7055 | 1863 | 40.0 s |
| Bench sources for ibring and vbn | 7005 | 1863 | 33.5 s |

The matrix load, nearly all of it the FinFET model evaluation, takes 37.0 s of the first run, and a time point takes about 3.8 iterations. The operating point takes 269 iterations (about 1.3 s) and parsing well under a second. The two decks gave 1.18618 and 1.18626 GHz. At band 31 and dV = +0.25 V they gave 6.8381 and 6.8355 GHz in 18.5 and 14.6 s. The reference operating point itself costs under 1 s a corner.

Over the whole tt sweep a time point costs about 19 ms. At 50 points a period and 9.6 periods a run, the 64 runs need about 31,000 points, or 590 s, before the operating points (about 80 s) and the probe runs (about 30 s), and the 5 ps limit adds about 11,000 points in the bands below 4 GHz. A budget of 600 s a corner is therefore out of reach while every band end is run long enough to hold a whole fb period. It would take fewer transistors in the bench or a longer step that ngspice carries through.

## Attempts

1. Bench sources in place of the bias block, set from one operating point a corner. A run costs 16 to 21% less, and the frequencies move by 0.01 to 0.04%. Kept.
2. A step over 5 ps, now without the bias block. At band 0, tt, every step tried (6, 8, 10 and 17 ps) stopped with "timestep too small" (trouble named at ibring), between 11 ps and 1.19 ns. Gear integration stopped at the same point as trap, and so did band 16 and band 31 and a run with 10 fF on ibring. Breakpoints every 4 ps over the first 200 ps carried the 17 ps run only to 300 ps. At 8 ps the run took 24 iterations a point, against 3.8 at 5 ps. The 5 ps limit stays.
3. Runs that stop once fb's second edge is due, from the first fb edge of the band below (fb's first edge comes earlier as the bands speed up), in place of a fixed 11 periods. About 9.6 periods a run instead of 11. Kept, with the full-length rerun of any point that fails its count.

Several runs in one ngspice session were not built, because parsing is under 1% of a run and the operating point must be found again after every band or control change.

An earlier trial of several band ends in one run, the band code and the control lines stepped by PWL sources between segments, was dropped: the ring took 2 to 4 ns to settle after a band or control step, and fb had one period of 10 ring cycles across the band change.

## Start from a supply ramp

A run whose operating point is not found ("initial timepoint", "transient op failed", or failed gmin or source stepping in its log) is made again from a supply ramp, and every later run of that point starts the same way. vdd, vcp and vcn rise from 0 V over 20 ns and the transient runs with `uic`, from a 50 mV kick on ring node p1 alone. The run is 26 ns longer, and its waves are read from 26 ns on, with that time as their origin. The loop bench's preset takes the same fallback through `measure_band`. The first fb edge of such a run is not the one from the .ic start, so the result says that it was ramped.

## Results

Each column is one run of `signoff sim signoff/bafra.toml vco --corner CORNER` on the schematic. The "before" figures are those of the last corner sign-off run, with the bias block in every run and 11 periods a run.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| fmin_ghz (band 0, dV = -0.25 V) | 1.19 | 1.1863 | 0.81 | 0.8142 | 2.07 | 2.0634 |
| fmax_ghz (band 31, dV = +0.25 V) | 6.84 | 6.8365 | 4.88 | 4.9025 | 9.65 | 9.6351 |
| overlap_pct (worst pair) | 16.3 | 16.40 (30, 31) | 19.0 | 19.05 (30, 31) | 6.7 | 6.94 (30, 31) |
| divider_ok | 1 | 1 | 1 | 1 | 0, band 0 | 1 |
| count_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| trim_code_min, trim_code_max | 15.5, 20.6 | 15.48, 20.56 | 16.1, 23.5 | 15.94, 23.31 | 25.4, 28.6 | 25.26, 28.50 |
| ring_current_ua, vbn_v | | 41.235, 0.33881 | | 26.820, 0.34332 | | 69.664, 0.34145 |
| cpu_s | 1713 | 907, 954 | 2270 | 1143 | 2026 | 1140 |

At ff the sweep costs about 31 ms a time point against 19 ms at tt and ss, if no run were repeated. Runs stopped by "timestep too small" and repeated at 0.6 of their step are the likely cause (band 12 at dV = -0.25 V ran at 2.59 ps against a planned 4.3 ps), but they were not counted. Carrying the shorter step on to the bands above is the next thing to try there.

The tt run was made twice with every figure the same, and its CPU time varied by 5% with the load from other work. A first tt run with the bench sources alone, 11 periods a run and the old ring start, gave the same rows (fmax 6.8373 GHz, overlap 16.396%, trim codes 15.48 to 20.56) in 1166 CPU s. The before runs shared the 8 cores with seven other benches and these with other work, so their CPU times are not exactly comparable. At ss, fmax and the trim codes moved by up to 0.5% against the sign-off run. At ss the bias block started from its .ic hint is still moving during a run of a few nanoseconds: at band 19, dV = +0.2 V, the deck with the bias block read 3.5336 GHz with its cycles rising from 3.520 to 3.538 GHz over 9 cycles, while the deck with the bench sources read 3.5453 GHz and was within 0.01% from its fourth cycle (development runs outside signoff). The ss figures with the bench sources are therefore the settled ones, and the quadrature and loop runs, which keep the bias block in their decks, can read low at ss in the same way.
