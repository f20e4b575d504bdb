# Oscillator runs: CPU time of the vco bench

The vco bench makes one run for each end of each band, 64 runs a corner, split over two workers that each take one control voltage and go up the bands. Every run starts from the operating point with the ring, the divider, the counter and the retiming flip-flop set by .ic. Its step and length follow an estimate of the band's period, taken from the band below, or from a 4 ns probe run for band 0. The ring frequency is measured on the first ring stage over 8 cycles after 3 cycles of settling, so a run lasts 11 cycles. fb and ckcnt are counted against the ring cycles at 0.2, 0.5 and 0.8 of vdd, from the first whole period of N clocks to the end of the run.

## Buffer start

The quadrature and tap buffers take the ring through a coupling capacitor into an inverter that biases itself through 2 Mohm, about 3 ns. In the operating point every such input sits at its trip point, while the ring starts at the top or bottom of its swing, so for about 1 ns the inputs swung on one side of the trip point only. ck0 first crossed vdd/2 1.0 ns after the start at band 31, and the divider clock was upset for its first clocks, so the first fb period was wrong and the count could only be judged after up to 13 clocks (22 cycles a run).

The probe run now reads the trip point from its operating point (0.332 V at tt, 0.317 V at ss), and every later run sets each coupled input by .ic to the trip point plus 0.85 of its ring node's start level less vdd - 0.125 V, the middle of a 0.25 V swing. At tt the ring period is within 0.25% from the first cycle and about 0.01% from the third, ck0 toggles from the first cycle, and fb rises within the first ring cycle and then every 8 cycles (band 0 at dV = -0.25 V and band 31 at +0.25 V, development runs outside signoff).

Where the ring swings much less than 0.25 V the inputs start off centre. Taking the middle from the ring's mean level in the run before was tried, but then the first transient step failed ("timestep too small; initial timepoint") at ss in band 5 at dV = +0.25 V and at tt in one band at +0.25 V, so it was dropped.

## Where the time goes

Measured at tt with ngspice's `rusage` on single runs (development runs outside signoff):

| Part | Cost |
|---|---|
| Operating point, q0 to q3 set by .ic | 2617 iterations, 8.6 s |
| Operating point, every held divider node set by .ic | 625 iterations, 3.6 s |
| One ring cycle at band 31, dV = +0.25 V (3.1 ps step) | about 0.55 s |
| One ring cycle at band 0, dV = -0.25 V (5 ps step) | about 1.6 s |

A transient iteration costs about 2.8 ms, nearly all of it in the FinFET model evaluation, and a time point takes about four iterations. The low bands cost the most because their step is held at 5 ps rather than a fiftieth of their period.

## Attempts

1. Step at a fiftieth of the period everywhere. At band 0 (15.5 ps) every run stopped with "timestep too small", on xbias.vgn or ibring within the first 20 ps, or at the divider's first clock edges near 1 ns. It stopped at 6, 8, 10 and 15 ps and ran at 3 and 5 ps. Gear, xmu = 0.3, itl4 = 40, a small first step and forced breakpoints over the first nanosecond did not help. chgtol = 1e-17 carried one run of 12 cycles through at 15.5 ps, but it took 24.3 s against 21.5 s at 5 ps, and it stopped again with the retimed divider. The same stop appears in a single NMOS whose gate is driven through 200 ohm with 1 fF under trap, where the gate node rings from step to step. The step is therefore held at 5 ps or less, and a run that still stops is made once more at half the step.
2. A complete .ic set for the divider, the counter and the retiming flip-flop. It cut the operating point from 2617 to 625 iterations, which saves about 5 s a run.
3. Several band ends in one run, the band code and the control lines stepped by PWL sources between segments. This saves an operating point and a divider start for each point, but the ring takes 2 to 4 ns to settle after a band or control step. At tt, dV = -0.25 V, the change from band 15 to 16 ran the ring near 5.4 GHz for about 1.3 ns, and it reached its 3.65 GHz only about 2 ns after the change. A step of dV from -0.25 to +0.25 V at band 16 left the period 0.3% long 2.7 ns later. fb also had one period of 10 ring cycles across the band change, which the bench read as a divider fault. A whole tt bench run this way took 17.7 CPU minutes and read six bands wrong, so it was dropped.

The budget of 10 CPU minutes a corner is not met, and it cannot be met while a low-band cycle costs 1.6 s. It needs either a step longer than 5 ps that ngspice carries through the model's gate nodes, or a shorter divider start.

## Results

Each column is one run of `signoff sim build/bafra_retime.toml vco --corner CORNER` on the schematic, with a copy of signoff/bafra.toml whose cell lists add div_retime. The tt and ss runs were each made twice, before and after a stopped run was retried at shorter steps, with the same figures. At ff a first run stopped in its band 0 probe at 5 ps; the run in the table was made with the retry.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (band 0, dV = -0.25 V) | 1.287 | 0.780 | 2.420 |
| fmax_ghz (band 31, dV = +0.25 V) | 6.374 | 4.547 | 9.894 |
| overlap_pct (worst pair) | 6.52 (30, 31) | 16.5 (20, 21) | 3.65 (30, 31) |
| divider_ok, first failing band | 1 | 0, band 16 | 1 |
| count_ok, first failing band | 1 | 0, band 20 | 1 |
| trim_code_min, trim_code_max | 18.2, 38.9 | 17.0, 28.1 | -1, 99 (no band reaches 2.4 GHz) |
| cpu_s | 757, 815 | 1223, 1093 | 721 |

At ss the divider fails because its clock stops. In the upper bands at dV = -0.25 V the ring barely oscillates at -40 C: at band 20 the differential swing of the first stage is ±26 mV, the tap buffer output stays below 13 mV and ck0 spans 0.03 to 0.51 V (development run outside signoff). The same run shows fb with one edge in 10 cycles and ckcnt with periods of 6 and 4 cycles. Both ends of band 16 counted right when started with the ring's measured mean level, and the +0.25 V end of bands 20 and 31 also counted right, so the fault lies in the ring's swing at the low end of the upper bands, not in the divider. The vco bench's test that ck0 swings over 0.8 of vdd in the window can be met by the start transient of a ring this weak, which is why the ss table still counts those bands as oscillating.
