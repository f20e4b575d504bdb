# Quad bench: quadrature over 20 mismatch seeds

The quad bench (`benches/quad.py`) runs the oscillator deck with the ring, the quadrature and tap buffers, the divider and the bias block, all on transistors. It searches the band nearest 3.2 GHz at dV = 0 with short runs, sets dV by linear interpolation from one more run, and then runs the matched part and seeds 1 to 20. Every transistor of the oscillator and the bias block (414 instances) draws its own 15 mV sigma offset through delvtrand. Each run settles for 1.8 ns and then measures four periods at 64 steps a period. The spacings are the intervals between the rising crossings of ck0, ck90, ck180 and ck270 at VDD/2, averaged over the whole cycles in that window and expressed in degrees of the measured ck0 period.

The share of each device group comes from extra runs with that group's offsets alone, on seed 1 only by default (`--group-seeds N` takes seeds 1 to N). A group's variance is the mean square of its four spacing shifts from the matched run, and its share is that variance over the sum for every group. `share_sum_over_whole` compares that sum with the whole draw of the same seeds.

| Group | Devices |
|---|---|
| ring_switch | the switching pairs of the four ring cells |
| ring_cross | the cross-coupled pairs |
| ring_tail | both tail devices of every cell |
| buffer_first | the AC-coupled unit inverters of the quadrature buffers |
| buffer_latch | their cross-coupled pairs |
| buffer_second | their output stages |
| other | the ring bias, tap buffers, divider and bias block |

Trap integration stops now and then with "timestep too small" at a bias node (ibring, xbias.vgn) at one step and runs at a finer one. The bench repeats such a run at 0.8 and 0.64 of its step, and later runs start from the finer step. At ff most runs needed 3.9 ps.

## Results

Both runs are of the schematic with `python3 benches/quad.py --corner CORNER` at commit 4aae864. The tt figures were also made through `signoff sim` with a configuration holding the quad bench, with the same result (rows quadrature and quadrature_seeds missed).

| Figure | tt | ff |
|---|---|---|
| band, dV | 11, +5.2 mV | 2, +28.0 mV |
| error_deg | 43.2 | 55.3 |
| seeds | 18 (seeds 7 and 18 broken) | 20 |
| zero_mismatch_error_deg | 0.06 | 0.02 |
| spacing means | 92.1, 88.7, 91.4, 87.8 | 92.5, 88.6, 91.5, 87.5 |
| spacing sigmas | 10.5, 10.8, 10.2, 9.8 | 12.9, 10.2, 9.5, 12.2 |
| worst error of the seeds with a healthy ring | 6.8 degrees (seed 17, 16 seeds) | 8.2 degrees (seed 5, 19 seeds) |
| spacing sigmas over those seeds | 2.6, 2.5, 3.1, 3.2 | 3.5, 3.4, 3.6, 3.8 |
| cpu_s | 639 | 641 |

At tt, seeds 3, 4, 7 and 18 leave the ring with little swing because of offsets in the bias block and the ring bias, as described in the note on those seeds. At ff only seed 7 does, and it runs at 4.9 GHz with spacings of 145, 48, 129 and 38 degrees. These seeds set error_deg and the means and sigmas over all seeds. ss has no figure, see below.

| Group, seed 1 | tt sigma | tt share | ff sigma | ff share |
|---|---|---|---|---|
| ring_tail | 2.99 degrees | 89% | 6.74 degrees | 98% |
| buffer_first | 0.68 | 4.7% | 0.52 | 0.6% |
| ring_cross | 0.61 | 3.7% | 0.62 | 0.8% |
| ring_switch | 0.36 | 1.3% | 0.60 | 0.8% |
| buffer_latch | 0.27 | 0.7% | 0.25 | 0.1% |
| buffer_second | 0.20 | 0.4% | 0.16 | 0.1% |
| other | 0.02 | 0.0% | 0.02 | 0.0% |

One seed gives only four shifts per group, so these shares are rough. A longer run at tt with `--group-seeds 4` (same circuit, 814 CPU seconds) gives sixteen shifts per group:

| Group, seeds 1 to 4, tt | Sigma a spacing | Share |
|---|---|---|
| ring_tail | 1.86 degrees | 50% |
| ring_switch | 1.19 | 20% |
| buffer_second | 0.86 | 11% |
| buffer_first | 0.83 | 10% |
| other | 0.54 | 4% |
| ring_cross | 0.45 | 3% |
| buffer_latch | 0.37 | 2% |

The other group's part comes from seeds 3 and 4, whose bias offsets weaken the ring. share_sum_over_whole is meaningless in that run (0.016), because seed 3's whole draw has a 43 degree error. The tails carry the most at ff, where band 2 runs them at a low current. With one seed the sum of the group variances is 0.62 of the whole draw's at tt and 1.01 at ff, because at tt the bias offsets of seed 1 move the ring current by 5% and the tails' effect with it.

## Run time

Both corners took about 640 CPU seconds, over the 10 CPU minutes a corner that the specification allows every bench other than the loop and wire2x. The machine ran near a load of 7 on 8 cores at the time. One spacing run costs about 19.5 CPU seconds at tt, of which about 4.6 go to the operating point (ngspice needs gmin stepping) and about 3.3 to the 414 alter lines, before any time step. Ways to close the gap are fewer instances in the dummy buffers, or the group runs moved to a separate target.

## Attempts

| Attempt | Buffer | error_deg at tt | Worst of the 16 healthy seeds | Spacing sigma |
|---|---|---|---|---|
| first cut | single-ended AC-coupled inverter | not run on this bench | about 12 degrees from the single-device runs of the design review | about 4 degrees from the buffers |
| 1 | CML first stage, then AC-coupled inverters | 12.4 over 16 seeds (4 stopped) | 12.4 degrees | 4.0 to 5.1 degrees |
| 2 | AC-coupled unit inverters with a cross-coupled pair (kept) | 43.2 over 18 seeds (2 broken) | 6.8 degrees | 2.5 to 3.2 degrees |
| 3 | attempt 2 with a middle inverter stage | 46.0 over 18 seeds (2 broken) | 6.2 degrees | 2.4 to 3.0 degrees |

Attempt 1 ran with eight periods after a 2.5 ns settle and shares over seeds 1 and 2: ring_switch 54% (2.9 degrees), ring_tail 17% (1.6), buffer first stage 12% (1.3), ring_cross 10% (1.3), and 4% each for the buffer's inverters and output stage. Its CML stage is DC-coupled to the ring, so it passes on every duty-cycle error of the ring's waveform. An offset in a ring cell's switching pair moves that cell's rising and falling crossings in opposite directions, which is a duty-cycle error, and a DC-coupled converter reads it as a phase error. With seed 2's switching-pair offsets alone the largest spacing shift was 5.8 degrees with attempt 1 and 2.1 with attempt 2.

Attempt 2 couples the ring through capacitors into self-biased inverters. The self-bias centres each input on its own mean, so the converter restores most of the ring's duty-cycle error, and the switching pairs' share falls to 20%. What remains is a real delay difference between ring cells, set above all by their tail currents (1.4 degrees a tail device in the first cut's single-device runs).

Attempt 3 added a middle inverter stage of four 1-fin units on each path, so the output stage sees a steeper edge. With four group seeds the buffer groups gave 1.21 degrees sigma a spacing together, against 1.25 for attempt 2, and the run took 1028 CPU seconds against 814. The gain is inside the spread of four seeds, so attempt 2's cell is kept.

The buffers still give about 1.2 degrees sigma a spacing, against 0.7 for the whole part in the specification's budget. The ring's tails and switching pairs give about 2.2 degrees. Meeting 3 degrees over 20 seeds needs near 1 degree sigma a spacing in all, so both must fall. For the buffer the next steps are more first-stage units (twelve or sixteen in place of eight lower that group by 18% or 29%, for 64 or 128 more instances in every deck that carries the oscillator) and a faster edge into the output stage, whose pmos moves the edge by 0.24 ps a unit.

The row is not met after three recorded attempts. The circuit left in the tree (attempt 2) gives 43.2 degrees at tt and 55.3 at ff. Over the 16 seeds at tt whose ring keeps its swing it gives 6.8 degrees, against 12.4 for attempt 1 and 6.2 for attempt 3. The row waits on the ring tails and switching pairs and on the bias block's current spread.

## What was not run

- ss: the search stops in its first run (band 16) because ngspice finds no operating point ("timestep too small, initial timepoint", node xbias.vgn), as in the first loop's review. A trial with a 100 ps supply ramp from 0 V and uic started the bias and the ring, but the bias core's vgn was still falling by 15 to 25 mV every 0.5 ns up to 3.5 ns, too slow to fit the bench's run time, so it was not kept.
- A 200-seed run and the crossings.
