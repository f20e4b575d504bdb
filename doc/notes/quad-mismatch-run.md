# Quad bench: quadrature over 20 mismatch seeds

The quad bench (`benches/quad.py`) runs the ring, the two quadrature buffers, the divider's tap buffer and the divider on transistors. It searches the band nearest 3.2 GHz at dV = 0 with short runs, sets dV by linear interpolation from one more run, and then runs the matched part and seeds 1 to 20. Every transistor of those blocks (633 instances) draws its own 15 mV sigma offset through delvtrand. The spacings are the intervals between the rising crossings of ck0, ck90, ck180 and ck270 at VDD/2, averaged over the whole cycles in the window and expressed in degrees of the measured ck0 period.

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

A linear fit on the 20 seeds already run cannot replace these runs. Even with the parallel units of each position lumped into one offset, the groups hold about 50 sensitivities (six positions in each ring cell, twelve in each of the two buffers that drive outputs, and the rest), against 60 independent spacings from 20 seeds. The seven group runs cost about a quarter of the bench. The shares below come from five group seeds (`--group-seeds 5`, 35 group runs), which doubles the bench's runs, so CI keeps one.

| Group | Devices |
|---|---|
| ring_switch | the switching pairs of the four ring cells |
| ring_cross | the cross-coupled pairs |
| ring_tail | the switching and cross-coupled tail units of every cell |
| buffer_first | the AC-coupled unit inverters of the quadrature buffers |
| buffer_latch | their cross-coupled pairs |
| buffer_second | their output stages |
| other | the ring bias, the tap buffer and the divider |

## Results

The figures come from the schematic of the work tree of 2026-12-22 on commit 0e408c1, with the ring cell, quadrature buffer and oscillator of the attempts below (7 kept). They were made by `signoff sim signoff/bafra.toml quad --corner CORNER` with one group seed. A second run at tt gave the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, dV | 13, +3.4 mV | 22, +12.5 mV | 5, −73.5 mV |
| error_deg | 2.76 | 3.99 | 3.47 |
| seeds | 20 | 20 | 20 |
| zero_mismatch_error_deg | 0.02 | 0.15 | 0.02 |
| spacing means | 90.1, 90.0, 90.3, 89.6 | 90.2, 89.9, 90.3, 89.5 | 90.0, 90.1, 90.1, 89.7 |
| spacing sigmas | 1.23, 1.14, 1.08, 1.11 | 1.42, 1.22, 1.13, 1.24 | 1.54, 1.32, 1.22, 1.37 |
| cpu_s | 212 | 214 | 236 |

The row is met at tt and missed at ss and ff. At ss and ff the worst part is seed 4 (94.0, 88.4, 91.3 and 86.3 degrees at ss, 93.5, 89.3, 90.3 and 86.9 at ff), and the next worst seeds give 2.45 and 2.74 degrees. In the five-seed run of attempt 7 at ss, seed 4's groups shift ck0 the same way: the ring tails by 1.4 degrees, the switching pairs by 0.9, the first stages by 0.7 and the latch by 1.1 on the ck270 to ck0 spacing. The ring ran at 2.95 to 3.41 GHz over the seeds at ss and 3.01 to 3.51 GHz at ff, and no seed broke. The worst of 20 seeds lies 2.4, 3.2 and 2.6 times the mean sigma of a spacing at tt, ss and ff.

## Shares over five seeds

Seed 1 alone did not stand for the seeds. Over seeds 1 to 5 (`python3 benches/quad.py --corner CORNER --group-seeds 5`, same work tree, before any change) the ring tails carry half the variance at tt and ss, where seed 1 gave them 2 to 3%. The spread column gives the lowest and highest share of the group among the five seeds, each seed's shares taken over its own group sum.

| Group | tt share | tt sigma | tt spread | ss share | ss sigma | ss spread |
|---|---|---|---|---|---|---|
| ring_tail | 50% | 1.76° | 1 to 84% | 51% | 2.11° | 1 to 84% |
| ring_switch | 24% | 1.23° | 2 to 75% | 17% | 1.21° | 1 to 67% |
| buffer_second | 13% | 0.91° | 4 to 35% | 19% | 1.27° | 5 to 43% |
| buffer_first | 8.4% | 0.72° | 1 to 46% | 10% | 0.95° | 1 to 42% |
| buffer_latch | 2.9% | 0.42° | 1 to 6% | 2.7% | 0.49° | 1 to 5% |
| ring_cross | 1.6% | 0.32° | 0 to 10% | 0.5% | 0.21° | 0 to 3% |
| other | 0.05% | 0.05° | 0 to 1% | 0.05% | 0.06° | 0 to 0.3% |
| share_sum_over_whole | 0.73 | | 0.44 to 1.42 | 0.68 | | 0.42 to 1.83 |

A development run that split ring_tail at tt gave the cross-coupled tail 1.11 degrees sigma and the four switching tail units 0.81, so the 108-fin cross tail, one device a cell, was split first. Within a group the sigma stays the same from one design to the next only when the group's devices keep their names and sizes, because a seed's offset belongs to a device name.

## Attempts

Each attempt was added to the one before and run at tt and ss with five group seeds (`python3 benches/quad.py --corner CORNER --group-seeds 5`, 56 runs, schematic, same work tree). cpu_s is what the bench printed, with the machine's load near 5 from other work. Devices counts the transistors of the quad deck.

| Attempt | Devices | tt error_deg | tt sigmas | tt cpu_s | ss error_deg | ss sigmas | ss cpu_s | Kept |
|---|---|---|---|---|---|---|---|---|
| 0, before | 489 | 5.96 | 2.79, 2.28, 1.87, 2.05 | 339 | 6.95 | 3.18, 2.96, 2.58, 2.62 | 363 | |
| 1, cross tail in nine 12-fin units | 521 | 5.06 | 2.15, 1.98, 1.79, 1.34 | 387 | 5.72 | 2.58, 2.56, 2.26, 2.02 | 328 | yes |
| 2, switching pairs in eight 20-fin units a side | 577 | 3.82 | 1.63, 1.75, 1.59, 1.69 | 351 | 5.45 | 2.18, 2.23, 2.12, 2.34 | 328 | yes |
| 3, switching tail in twelve 21-fin units of 480 Ω | 609 | 3.69 | 1.57, 1.83, 1.45, 1.52 | 390 | 4.36 | 1.98, 2.13, 1.75, 1.95 | 352 | yes |
| 4, dummy buffers replaced by their input load | 481 | 3.68 | 1.55, 1.83, 1.46, 1.52 | 318 | 4.35 | 1.98, 2.13, 1.74, 1.94 | 292 | yes |
| 5, output stage in six 1-fin units a type | 505 | 3.95 | 1.49, 1.67, 1.45, 1.29 | 341 | 4.08 | 1.83, 1.86, 1.71, 1.65 | 299 | yes |
| 6, first stage in 16 units a type, latch in 4, 8 fF and 100 kΩ | 585 | 3.01 | 1.39, 1.36, 1.17, 1.25 | 348 | 4.30 | 1.64, 1.57, 1.32, 1.46 | 329 | yes |
| 7, output stage in twelve 1-fin units a type | 633 | 2.77 | 1.23, 1.15, 1.08, 1.11 | 370 | 3.98 | 1.42, 1.22, 1.13, 1.24 | 372 | yes |

- The cross tail is split without source resistors, because the 6-fin diode on bias_cross has none and the mirror ratio must hold in every band. Nine units of 12 fins have the matched circuit of one 108-fin device.
- The switching tail keeps its degeneration per unit: twelve units of 21 fins with 480 Ω each give the same drop and the same gm·R as four units of 63 fins with 160 Ω.
- The dummy quadrature buffers of stages 2 and 4 and the tap buffers of stages 2 to 4 only loaded the ring. Their inputs are now a series R and C each (next section), which takes 128 transistors out of the deck and moves the band 13 frequency at dV = 0 from 3.2126 to 3.2121 GHz.
- The worst seed moved against the sigmas twice (attempt 5 at tt, attempt 6 at ss). A change was kept when the four sigmas fell at both corners.
- Attempt 6 doubles the first stage, so the coupling capacitor doubles to keep the share of the swing at the gate, and the self-bias resistor halves to keep the gate's settling. The latch stays a quarter of the first stage. The input load of a quadrature buffer grows from 1.41 to 2.78 fF, and band 13 at tt now needs dV = +3.4 mV where it needed −8.4 mV.
- Attempt 7 brings the output stage back to the ratio it had to the first stage, with every unit a single fin. In the five-seed run at tt the output stages fall from 0.91 to 0.27 degrees sigma and the latch and switching pairs now lead (0.44 and 0.57 degrees). The block bench `benches/dev/quadbuf_tb.sp` at tt now gives a delay of 15.5 ps at 3.2 GHz (23.7 before), edges of 13.0 and 11.2 ps, 277 µA (160 before), 2.82 fF of input charge capacitance, and a rising-edge shift for 15 mV on one unit of 0.01 to 0.09 ps in the first stage and latch and 0.04 ps in the output stage's pmos (0.24 before). The two buffers draw 0.55 mA, against 0.64 mA for the four buffers before.

The matched spacings stay within 0.15 degree at every step. After attempt 7 the five-seed shares at tt are ring_switch 32%, ring_tail 20%, buffer_latch 19%, buffer_first 11%, ring_cross 11% and buffer_second 7%, and at ss ring_tail 32%, buffer_latch 21%, ring_switch 18%, buffer_first 16%, buffer_second 9% and ring_cross 4%. The ring's swing at ss was not raised, since the ring bias cell sets it.

## Buffer inputs in place of the dummies

`benches/dev/buffer_load.py --corner CORNER` runs the matched oscillator deck in band 13, 22 and 4 at dV = −8.4, +10.0 and +57.2 mV for tt, ss and ff, where it runs at 3.17, 3.19 and 3.16 GHz. It keeps the waveforms of p2 and n2 after 1.4 ns, and drives one quadrature buffer (10 fF on each output) and one tap buffer (2 fF) with them through 0 V sources. The current into each input over its last eight periods gives the fundamental admittance, whose part in quadrature with the voltage is the capacitance and whose part in phase is the conductance (`quadrature.input_load`). A series R and C reproduces both at 3.2 GHz and scales with rscale and cscale like the buffer's own coupling capacitor and resistor.

| Input, kept buffer | tt | ss | ff | Series R and C |
|---|---|---|---|---|
| quadrature buffer | 2.78 fF, 31.5 µS | 2.79 fF, 41.3 µS | 2.65 fF, 24.2 µS | 7.8 kΩ, 3.68 fF |
| tap buffer | 0.27 fF, 1.96 µS | 0.29 fF, 2.38 µS | 0.25 fF, 1.67 µS | 57.8 kΩ, 0.31 fF |

The ring's single-ended swing there is ±117, ±82 and ±173 mV at tt, ss and ff. At ss and ff the series pairs give capacitances within 0.17 fF of the buffers', against the 77 fF load capacitor of every ring node. The same loads stand in `ring_loads` of the model bench and in the ring's development decks.

## Results before the splits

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

### After the splits

The kept attempts take the quad deck from 489 to 633 transistors: the ring cell grows from 18 to 48, the quadrature buffer from 52 to 128, and the dummy buffers take 128 out. Every deck that carries the oscillator (the vco, start-up, model and loop benches) grows by the same 144, the model bench's impulse-sensitivity deck from 312 to 456 and its ring-cell noise deck from 18 to 48.

| Bench, tt unless named | Before | After |
|---|---|---|
| quad, cpu_s | 215 to 282 at the three corners (sign-off run of commit eb7574d) | 212, 214 and 236 at tt, ss and ff |
| vco, cpu_s | 573 (same sign-off run), 522 to 533 in quiet development runs | 624 (351 s wall) |

The vco bench's rows at tt are unchanged within the run-to-run spread: range_low 1.17 GHz, range_high 6.85 GHz, overlap 16.6%, trim codes 15.4 to 20.3, divider_ok and count_ok 1, and 19.2 dB of common-mode rejection (`signoff sim signoff/bafra.toml vco --corner tt`, same work tree). It is now over its 600 CPU seconds at tt as well.

## Buffer output stage from one-fin units (not kept)

The buffers' first and output stages carry 80% of the variance at tt and ss. We built the output stage from six 1-fin units a type in place of three 2-fin units, so one unit's offset moves the edge half as far. The matched circuit is unchanged. The cell grows from 52 to 64 transistors, 48 more in the quad deck.

| Figure | tt | ss | ff |
|---|---|---|---|
| error_deg, 2-fin units (kept) | 6.06 | 7.00 | 5.31 |
| error_deg, 1-fin units | 4.80 | 6.57 | 5.26 |
| mean spacing sigma, 2-fin units | 2.25 | 2.82 | 2.47 |
| mean spacing sigma, 1-fin units | 2.10 | 2.69 | 2.35 |

The same two runs of one session took 25.4 CPU seconds with the kept cell and 27.9 with the split one, 10% more, and the whole bench took 510, 488 and 493 CPU seconds at a similar load. The sigma fell by 5%, within the spread of one set of 20 seeds, and the row needs about 1 degree. The split was not kept, because it spends most of the margin to the 600 CPU seconds for a gain that does not change the row. It came back as attempt 5 above, once the dummy buffers no longer carried it.

## 200 seeds

Before the splits, `make quad-seeds` ran the quad bench at tt with seeds 1 to 200 once, on commit 49070c7 (schematic, 2587 CPU s). The spacing sigmas are 2.30, 2.29, 1.96 and 2.17 degrees (means 89.9 to 90.3 degrees), against the 0.7 degrees a spacing of the quadrature budget, and the worst of the 200 seeds is 7.87 degrees. The group shares are those of seed 1 above, because the bench computes them on one seed.

After attempt 7, `make quad-seeds` on the work tree of 2026-12-22 (schematic, 1266 CPU s, 11 minutes wall) gives spacing sigmas of 1.09, 1.17, 1.07 and 1.11 degrees (means 89.9 to 90.1 degrees) and 3.75 degrees for the worst of the 200 seeds. Eight seeds exceed 3 degrees, and of the ten sets of 20 consecutive seeds only four meet the row, so seeds 1 to 20 meet it at tt by a margin that another set of 20 would often not give. Every seed ran, at 2.90 to 3.70 GHz.
