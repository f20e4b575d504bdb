# Oscillator runs: where the vco bench spends its CPU time

The vco bench runs every band at dV = -0.25 and +0.25 V, one ngspice run for each band end, on two workers that each take one control voltage and go up the bands. A 4 ns probe run plans band 0 and gives the buffers' trip point, and six runs at the band for 3.2 GHz give the common-mode figures. The bench's budget is 600 CPU seconds at every corner. The sign-off run of commit c97c128 printed 734, 974 and 860 s at tt, ss and ff, with the other benches running beside it.

Every figure below comes from development runs of the working tree at commit 7c34ba8 on the schematic, one corner at a time (`python3 benches/vco.py --corner CORNER`, two ngspice runs at a time). A wrapper logged each ngspice child's own CPU time, time points and transient Newton iterations. Other benches shared the machine, and the same work cost up to 12% more or less CPU time from one run to the next, so each attempt is also given in transient iterations, which do not depend on the load.

## Where the time goes

The bench as committed:

| | tt | ss | ff |
|---|---|---|---|
| cpu_s | 507 | 700 | 624 |
| ngspice runs | 73 | 73 | 95 |
| Sweep, 64 band ends | 445 s | 636 s | 415 s |
| Probe runs, 2 | 14 s | 15 s | 24 s |
| Common-mode runs, 6 | 46 s | 48 s | 68 s |
| Runs stopped by "timestep too small" | none | none | 22, 117 s |
| Worker at dV = -0.25 V | 282 s in 37 runs | 395 s in 37 runs | 355 s in 51 runs |
| Worker at dV = +0.25 V | 224 s in 35 runs | 304 s in 35 runs | 268 s in 43 runs |
| Transient iterations | 206,647 | 252,467 | 306,738 |

The bias block's operating point and the Python side take under 2 s a corner. Every figure of these three runs equals the figure of the sign-off run.

- A time point costs 9 to 11 ms and 3.8 to 4.2 Newton iterations, nearly all of it in the FinFET model.
- The step is a fiftieth of the period but at most 5 ps, so below 4 GHz the limit sets the number of points (169 a period in band 0 at tt and dV = -0.25 V). The runs at 5 ps take 65% of the CPU time at tt, 92% at ss and 8% at ff. At ss the sweep's runs at 5 ps hold 52,900 points, where 50 a period would be 27,300.
- A band-end run lasts 9.6 to 10.4 periods, and band 0 lasts 11. fb rises for the second time 8.9 to 9.3 periods after the start, and the frequency is taken over the 7 whole cycles after 2 periods.
- The operating point of every run took 157 Newton iterations, about 0.8 s: 100 in a direct attempt that never converges from the .ic start, then 57 in gmin stepping.
- At ff, 14 sweep runs, both probes and all six common-mode runs stopped on "timestep too small" at 4.3 to 5 ps and ran again at 0.6 of their step. The common-mode band (band 4) had also stopped at 5 ps in the sweep.

## Attempts

Each attempt was run and compared with the sign-off run's figures on its own.

1. The operating point goes straight to gmin stepping (`noopiter`). It takes 56 iterations and 0.45 s instead of 157 and 0.83 s, and its node voltages agree to 10 nV. At tt and ss no figure moves by more than 0.0006%, and at ff one run changes its step (see the results). Kept.
2. A run that ends once fb has risen twice through 0.8·vdd and the run has lasted 9.5 periods of the planned period, in place of the stop planned from fb's first edge in the band below. The ngspice .control block pauses on `stop when` conditions on fb, which leave the time points unchanged. Where the period estimate ran short the last ring cycle fell out of the frequency window, and 21 figures at tt moved by up to 0.044% (b02_gain_ghz_per_v, and trim_code_max by -0.014%). 531 s at tt. Dropped.
3. As 2, with the 9.5 periods measured by fb itself (an eighth of the time between its two rises, and 10.5 for band 0), and the common-mode runs counted the same way. tt kept every figure, in 202,413 iterations and 556 s. At ss the ring first crosses 0.45 to 0.49 of a period after the start, and fb's first period reads up to 0.7% short, so the last cycle fell out again. 137 figures moved, band gains by up to 0.04% and the common-mode shifts by up to 0.29%, in 242,319 iterations and 636 s.
4. As 3, with 9.7 periods (10.7 for band 0). The sweep kept every figure at tt and ss, but the runs were only 0.4% shorter than before (tt 206,230 iterations and 446 s, ss 247,255 and 576 s, ff 535 s), because the stop planned from the band below already fell 0.3 to 1 period after fb's second edge. The counted common-mode runs moved cm_shift_up_mhz by 0.38% at ss, because their fixed length of 11 planned periods holds 8 whole cycles when the ring runs faster than 3.2 GHz. Dropped, because the saving did not pay for the counting.
5. At ff, the shorter step that ran caps every later band of the sweep. Stopped runs fell from 22 to 10 and the iterations from 306,738 to 279,592, but bands that had run at 5 ps then ran at 3 ps, and bands 0 to 12 took 285 s against 282 s (655 s in all). The step change moved 100 figures, band gains by up to 0.70% and trim_code_min by -0.67%. Dropped.
6. The common-mode runs start from the shorter step where a sweep run at their band was cut to it. At ff the six runs then run once at 3 ps instead of stopping at 5 ps first, and their figures are those of the runs at 3 ps as before. Kept.

Steps longer than 5 ps were not tried again, since they stop these runs (section "Attempts" of the note "Oscillator runs: CPU time of the vco bench").

## Result

The bench keeps attempts 1 and 6.

| | tt | ss | ff |
|---|---|---|---|
| cpu_s, sign-off run of commit c97c128 | 734 | 974 | 860 |
| cpu_s, before | 507 | 700 | 624 |
| cpu_s, after | 522 | 621 | 559 |
| ngspice runs, before and after | 73, 73 | 73, 73 | 95, 90 |
| Runs stopped by "timestep too small", before and after | 0, 0 | 0, 0 | 22, 17 |
| Transient iterations, before | 206,647 | 252,467 | 306,738 |
| Transient iterations, after | 206,656 | 252,460 | 291,424 |

The operating points now take about 4,000 iterations a corner instead of 11,300, which is 3% of the work at tt and ss. At ff the common-mode runs no longer stop, which saves 26,400 iterations and 28 s. The rest of the change in cpu_s is the machine's load, since tt cost 507 s before and 522 s after with 3% less work. A second tt run without the wrapper printed the same figures in 533 s.

Against the sign-off run, these figures moved:

| Corner | Figure | Sign-off run | After |
|---|---|---|---|
| tt | cm_shift_up_mhz | 17.929 | 17.9291 |
| tt | b12_span_pct | 29.6314 | 29.6315 |
| tt | cm_line_dv_v | 0.00446015 | 0.00446016 |
| ss | cm_shift_down_mhz | -16.3389 | -16.339 |
| ss | b03_high_ghz | 1.70017 | 1.70016 |
| ss | b13_gain_per_v | 0.66222 | 0.662219 |
| ss | b02_low_ghz | 0.987742 | 0.987741 |
| ff | b02_high_ghz | 3.04096 | 3.04389 (+0.096%) |
| ff | b02_gain_ghz_per_v | 1.18452 | 1.19039 (+0.50%) |
| ff | b02_gain_per_v, b02_span_pct | 0.431545, 21.5772 | 0.433452, 21.6726 (+0.44%) |
| ff | trim_n7_code | 25.5294 | 25.4035 (-0.49%) |
| ff | cm_line_dv_v, cm_dv_v, cm_shift_up_mhz | | within 0.0007% |

Every other figure, and every figure with a limit (fmin_ghz, fmax_ghz, overlap_pct, divider_ok, count_ok, trim_code_min and trim_code_max), is exactly the sign-off value. At ff the run of band 2 at dV = +0.25 V now stops at 5 ps and runs again at 3 ps, where the sign-off run had carried it through at 5 ps. The 10 nV difference in the operating point is enough to move where a run at 4.3 to 5 ps stops. The run at 3 ps reads 0.1% higher, so at ff the band frequencies from runs at 5 ps hold an error of about 0.1% from the step, and the band gains about 0.5%. The bench now also prints wall_s, from a change to the deck runner made beside this one.

## What still costs

The budget is met at tt and ff in these runs, and ss is over it at 621 s. None of the three corners would be within it in a sign-off run like the last one, which charged 1.45, 1.39 and 1.38 times the CPU time of our runs for the same work. At those ratios the bench would print about 760, 860 and 770 s.

- The 5 ps limit on the step. At ss, 63 of the 72 runs are held to 5 ps and take 92% of the CPU time, and at 50 points a period the sweep would need half its points (about 250 s less). A deck that carries longer steps through the start and the divider's edges would bring ss to about 370 s in a run like ours.
- A whole fb period at every band end. Each run lasts 9.6 to 10.4 periods, and neither the divider check (fb's second rise at 8.9 to 9.3 periods) nor the 7 cycles of the frequency window after 2 periods of start leaves room for a shorter run that keeps every figure.
- At ff, runs stopped by "timestep too small" at 4.3 to 5 ps, 17 of them and 92 s in the last run. Which runs stop changes with the smallest change to a deck.
- The common-mode runs (8 to 10%) and the probe runs (2 to 5%). The probe could be folded into band 0's first run, which would save most of it.
