# Quad bench: quadrature over 20 mismatch seeds

The quad bench (`benches/quad.py`) runs the ring, the quadrature and tap buffers and the divider on transistors. It searches the band nearest 3.2 GHz at dV = 0 with short runs, sets dV by linear interpolation from one more run, and then runs the matched part and seeds 1 to 20. Every transistor of those blocks (489 instances) draws its own 15 mV sigma offset through delvtrand. The spacings are the intervals between the rising crossings of ck0, ck90, ck180 and ck270 at VDD/2, averaged over the whole cycles in the window and expressed in degrees of the measured ck0 period.

## Deck

The ring's reference current comes from a bench current source, set to the ibring of the matched bias block at that corner. One operating point of the bias block driving the ring's own bias cell gives ibring, and vbn, which the buffers do not use, is held at the bias block's value. The same operating point gives the trip point of a quadrature buffer, and every coupled buffer input starts there, offset by the ring's start level, so the buffers start centred.

| Corner | ibring | Trip point |
|---|---|---|
| tt | 41.2 µA | 332 mV |
| ss | 26.8 µA | 317 mV |
| ff | 69.7 µA | 350 mV |

The bias block's own offsets are therefore not in this bench. Their spread of ibring over the seeds is printed by the start-up bench.

Runs settle for 1.4 ns and then measure four periods of 3.2 GHz at 50 steps a period, never over 5 ps. A 5 ns matched run at tt came within 0.15 degree of its final spacings after 1.25 ns, and seeds 1 and 4 within 0.2 degree after 1.0 to 1.3 ns. Each cycle's spacings move by up to 0.15 degree in a pattern of eight cycles, which is the divider's load on stage 1, so four periods are averaged.

Each of the two workers runs its share of the runs in one ngspice session. A run is a set of alter lines for every device (zeros included, since an alter holds for the rest of the session), a transient, its wrdata and `destroy all`. The deck carries .nodeset lines for every node, taken from a one-step run of the matched part, so each operating point converges in a few iterations. Without them ngspice needed gmin stepping, about 3.5 CPU seconds a run.

At ff and 125 C, trap integration stops now and then with "timestep too small" at ibring at 5 ps and runs at 4 ps. ngspice then goes on to the next run of the session, and the bench repeats every unfinished run in a new session at 0.8 and then 0.64 of its step. Once a search run has needed a finer step, the later runs start from it. At ff the first search run stalled and every later run used 4 ps.

## Group shares

The share of each device group comes from extra runs with that group's offsets alone, on seed 1 by default (`--group-seeds N` takes seeds 1 to N). A group's variance is the mean square of its four spacing shifts from the matched run, and its share is that variance over the sum for every group. `share_sum_over_whole` compares that sum with the whole draw of the same seeds.

A linear fit on the 20 seeds already run cannot replace these runs. Even with the parallel units of each position lumped into one offset, the groups hold about 50 sensitivities (six positions in each ring cell, twelve in each of the two buffers that drive outputs, and the rest), against 60 independent spacings from 20 seeds. The seven group runs cost about a quarter of the bench.

| Group | Devices |
|---|---|
| ring_switch | the switching pairs of the four ring cells |
| ring_cross | the cross-coupled pairs |
| ring_tail | both tail devices of every cell |
| buffer_first | the AC-coupled unit inverters of the quadrature buffers |
| buffer_latch | their cross-coupled pairs |
| buffer_second | their output stages |
| other | the ring bias, tap buffers and divider |

## Results

The figures come from the schematic at commit 011fbfa. They were made by `signoff sim signoff/bafra.toml quad --corner CORNER` and, with the same figures, by `python3 benches/quad.py --corner CORNER`, whose cpu_s is given (signoff sim printed 406 at ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, dV | 13, −6.8 mV | 22, +8.8 mV | 4, +57.2 mV |
| error_deg | 6.06 | 7.00 | 5.31 |
| seeds | 20 | 20 | 20 |
| zero_mismatch_error_deg | 0.09 | 0.10 | 0.03 |
| spacing means | 90.4, 90.2, 89.7, 89.7 | 90.3, 90.3, 89.5, 89.9 | 90.1, 90.6, 89.4, 89.9 |
| spacing sigmas | 2.8, 2.3, 1.9, 2.0 | 3.2, 2.9, 2.6, 2.6 | 2.8, 2.5, 2.3, 2.3 |
| ring frequency over the seeds | 2.94 to 3.55 GHz | 2.98 to 3.44 GHz | 2.94 to 3.68 GHz |
| cpu_s | 363 | 358 | 405 |

| Group, seed 1 | tt share | ss share | ff share |
|---|---|---|---|
| buffer_first | 46% | 42% | 21% |
| buffer_second | 35% | 41% | 16% |
| ring_cross | 12% | 2.7% | 7.7% |
| ring_switch | 2.4% | 8.5% | 12% |
| ring_tail | 1.8% | 3.2% | 41% |
| buffer_latch | 2.9% | 2.4% | 1.5% |
| other | 0.6% | 0.1% | 0.4% |
| share_sum_over_whole | 0.68 | 1.12 | 1.33 |

The worst seeds are seed 12 at tt (96.1 degrees from ck0 to ck90), seed 4 at ss (97.0, 84.4, 95.2 and 83.4 degrees) and seed 14 at ff (84.7 degrees from ck180 to ck270). Seed 16 at ss, which ran at 2.0 GHz in the corner sign-off run, is described in the note on ring current seeds.

## Run time

The corner sign-off run gave 1142, 810 and 1006 CPU seconds at tt, ss and ff. The bench now takes 358 to 405 CPU seconds a corner, measured with a machine load near 5 on 8 cores. CPU seconds on this machine grow with its load. The same bench at tt took 486 CPU seconds through `signoff sim` with a load of 9 to 11 (commit edf0f00), so the margin to 600 is kept for a loaded sign-off run. One spacing run costs 11 to 13 CPU seconds at tt, nearly all of it in the transient.

The main savings are the bench source in place of the bias block (164 fewer transistors and no gmin stepping in its core), the .nodeset operating point, the shorter settle, and one session for every worker, which removes the start-up and netlist parse of each run.

## Buffer output stage from one-fin units (not kept)

The buffers' first and output stages carry 80% of the variance at tt and ss. We built the output stage from six 1-fin units a type in place of three 2-fin units, so one unit's offset moves the edge half as far. The matched circuit is unchanged. The cell grows from 52 to 64 transistors, 48 more in the quad deck.

| Figure | tt | ss | ff |
|---|---|---|---|
| error_deg, 2-fin units (kept) | 6.06 | 7.00 | 5.31 |
| error_deg, 1-fin units | 4.80 | 6.57 | 5.26 |
| mean spacing sigma, 2-fin units | 2.25 | 2.82 | 2.47 |
| mean spacing sigma, 1-fin units | 2.10 | 2.69 | 2.35 |

The same two runs of one session took 25.4 CPU seconds with the kept cell and 27.9 with the split one, 10% more, and the whole bench took 510, 488 and 493 CPU seconds at a similar load. The sigma fell by 5%, within the spread of one set of 20 seeds, and the row needs about 1 degree. The split was not kept, because it spends most of the margin to the 600 CPU seconds for a gain that does not change the row.

## 200 seeds

`make quad-seeds` ran the quad bench at tt with seeds 1 to 200 once, on commit 49070c7 (schematic, 2587 CPU s). The spacing sigmas are 2.30, 2.29, 1.96 and 2.17 degrees (means 89.9 to 90.3 degrees), against the 0.7 degrees a spacing of the quadrature budget, and the worst of the 200 seeds is 7.87 degrees. The group shares are those of seed 1 above, because the bench computes them on one seed.
