# CPU and wall-time ledger

CI runs `.ci/run` on an 8-core machine and fails past 120 minutes. We hold the whole run within 75 minutes wall in a clean clone and within 300 CPU minutes summed over the benches and fault runs. signoff runs the benches and corners side by side, so a bench's CPU time grows with the load around it (the same vco work printed 1.4 times more CPU time in the sign-off run of commit c97c128 than in a quiet development run). The benches' budgets are 600 CPU s a corner, and 1800 for the loop bench.

## Last whole run

Sign-off run of commit 2ff7fc2 in a clean clone with an empty HOME, tabulated by `python3 -m bafra.ledger build/signoff/bafra` from the run's folders. It brought the bandwidth, margin and seed rows over the lock voltages that the reach check admits (about 25 more oscillator runs a corner in the model bench, and the worst part's ring surveyed at N = 6, 8 and 10 on two more workers in the loop bench), the worst part's offset run at both ends of the reach, and a settling run 150 ns longer. Nothing else ran on the machine.

| Bench (CPU s / wall s) | tt | ss | ff | CPU sum | Budget a corner |
|---|---|---|---|---|---|
| cm | 216 / 109 | 213 / 109 | 210 / 108 | 639 | 600 |
| detector | 202 / 258 | 192 / 238 | 167 / 215 | 561 | 600 |
| flow | 1030 / 688 | | | 1030 | none stated; 25 minutes wall in signoff/bafra.toml |
| logic | 96 / 142 | | | 96 | 600 |
| loop | 1794 / 1602 | 1603 / 1530 | 2125 / 1481 | 5522 | 1800 (over at ff) |
| model | 577 / 930 | 629 / 991 | 724 / 977 | 1929 | 600 (over at every corner) |
| quad | 239 / 274 | 223 / 249 | 263 / 302 | 725 | 600 |
| startup | 147 / 219 | 126 / 156 | 171 / 225 | 443 | 600 |
| synthesis | 1 / 1 | | | 1 | 600 |
| vco | 651 / 673 | 835 / 851 | 741 / 725 | 2227 | 600 (over at every corner) |

| Fault run (CPU s / wall s) | tt | ss | ff | CPU sum |
|---|---|---|---|---|
| flow_ckcnt_period_ns (flow bench) | 814 / 339 | | | 814 |
| logic_lock_count (logic bench) | 62 / 62 | | | 62 |
| pump_leg_label (model bench) | 554 / 555 | 597 / 597 | 697 / 697 | 1848 |
| window_busy_length (detector bench) | 157 / 157 | 159 / 160 | 154 / 154 | 470 |

The spec check took 1731 s wall and the faults check 1254 s. The benches and fault runs printed 273 CPU minutes, and the whole `.ci/run` took 50 minutes 1 second wall. The model bench's survey costs it about 200 to 300 CPU s a corner, and its fault run as much again. The loop bench's survey, end offset runs and longer settling run cost about 500 to 1000 CPU s a corner, and its wall time rose from about 17 to 20 minutes to about 25 to 27, since the survey runs beside the settling run. Counting the added runs over 6 ring periods instead of 8 saved little and gave one wrong frequency at the bottom of ff band 0, so every run counts 8. The seed rows leave out N = 7 and 9, which would cost about 150 CPU s a corner more (seed_rows_every_n in `signoff/pending`).

A second whole run, of commit 3874f16 in a clean clone with an empty HOME, did the same work (it changes only a docstring, a message and the error path of one figure) and gave the same figures. It printed 299.8 CPU minutes and took 56 minutes 19 seconds wall: every bench ran 5 to 40% above the first run (cm 878 s, loop 5732 s, model 1966 s, vco 2372 s, the pump code-leg fault 2310 s), with nothing else on the machine. The 300 CPU minutes are therefore held only within the run-to-run spread, and the next change must cut CPU time before it adds any (cpu_budget in `signoff/pending`).

## Run of commit f3b0409

Sign-off run of commit f3b0409 in a clean clone with an empty HOME, tabulated by `python3 -m bafra.ledger build/signoff/bafra` from the run's folders. It brought the split ring cells and quadrature buffers (the oscillator from 489 to 633 transistors, with the dummy buffers replaced by their input load), the ring bias cell at four times its current, the pump's new units and the window's new busy gate. Nothing else ran on the machine.

| Bench (CPU s / wall s) | tt | ss | ff | CPU sum | Budget a corner |
|---|---|---|---|---|---|
| cm | 216 / 132 | 211 / 115 | 210 / 103 | 637 | 600 |
| detector | 162 / 216 | 160 / 211 | 163 / 242 | 486 | 600 |
| flow | 862 / 518 | | | 862 | none stated; 25 minutes wall in signoff/bafra.toml |
| logic | 99 / 134 | | | 99 | 600 |
| loop | 1255 / 1210 | 1118 / 1146 | 1154 / 1046 | 3527 | 1800 |
| model | 352 / 496 | 371 / 514 | 413 / 507 | 1136 | 600 |
| quad | 314 / 351 | 296 / 330 | 345 / 384 | 955 | 600 |
| startup | 129 / 153 | 121 / 146 | 121 / 138 | 371 | 600 |
| synthesis | 1 / 0 | | | 1 | 600 |
| vco | 713 / 679 | 897 / 807 | 805 / 709 | 2415 | 600 (over at every corner) |

| Fault run (CPU s / wall s) | tt | ss | ff | CPU sum |
|---|---|---|---|---|
| flow_ckcnt_period_ns (flow bench) | 887 / 368 | | | 887 |
| logic_lock_count (logic bench) | 60 / 61 | | | 60 |
| pump_leg_label (model bench) | 394 / 395 | 409 / 410 | 461 / 461 | 1264 |
| window_busy_length (detector bench) | 172 / 172 | 166 / 166 | 176 / 176 | 514 |

The spec check took 1377 s wall and the faults check 858 s. The benches and fault runs printed 220 CPU minutes, and the whole `.ci/run` took 37 minutes 34 seconds wall. The oscillator's added transistors raised the vco bench by about 5% and the quad bench by about 20% against the eb7574d run, while the loop bench fell, since its runs shared the machine with less other work.

## Run of commit eb7574d

Sign-off run of commit eb7574d in a clean clone with an empty HOME, tabulated by `python3 -m bafra.ledger build/signoff/bafra` from the run's folders. It added the flow bench and its layout fault and the logic bench's new cases. The ring drift testbench ran three ngspice threads beside it until about two thirds of the way through, so the CPU times below run 5 to 15% above those of the b60d3e5 run for the same work.

| Bench (CPU s / wall s) | tt | ss | ff | CPU sum | Budget a corner |
|---|---|---|---|---|---|
| cm | 246 / 142 | 257 / 137 | 245 / 134 | 748 | 600 |
| detector | 198 / 253 | 198 / 259 | 197 / 268 | 594 | 600 |
| flow | 1165 / 798 | | | 1165 | none stated; 25 minutes wall in signoff/bafra.toml |
| logic | 116 / 220 | | | 116 | 600 |
| loop | 1246 / 1754 | 1345 / 1916 | 1363 / 1548 | 3953 | 1800 |
| model | 376 / 791 | 388 / 792 | 431 / 720 | 1194 | 600 |
| quad | 254 / 437 | 246 / 432 | 282 / 473 | 783 | 600 |
| startup | 151 / 270 | 143 / 256 | 162 / 268 | 457 | 600 |
| synthesis | 1 / 1 | | | 1 | 600 |
| vco | 672 / 929 | 867 / 1169 | 761 / 1035 | 2300 | 600 (over at every corner) |

| Fault run (CPU s / wall s) | tt | ss | ff | CPU sum |
|---|---|---|---|---|
| flow_ckcnt_period_ns (flow bench) | 1108 / 446 | | | 1108 |
| logic_lock_count (logic bench) | 73 / 74 | | | 73 |
| pump_leg_label (model bench) | 321 / 321 | 388 / 389 | 380 / 380 | 1089 |
| window_busy_length (detector bench) | 192 / 192 | 186 / 186 | 190 / 190 | 568 |

The spec check took 1982 s wall and the faults check 704 s. The benches and fault runs printed 236 CPU minutes, and the whole `.ci/run` took 45 minutes 5 seconds wall. The flow bench runs four threads (`NUM_CORES = 4`, `doc/notes/flow-run-time.md`), so its wall time is well under its CPU time.

## Run of commit b60d3e5

Sign-off run of commit b60d3e5 in a clean clone with an empty HOME. Every bench and fault ran in full. The run ended in SIGNOFF FAIL only because the jitter row, now met, still stood in `signoff/pending`, and signoff fails a pending row with nothing under it. Each cell is the bench's printed cpu_s and wall_s at that corner, tabulated by `python3 -m bafra.ledger build/signoff/bafra` from the run's folders.

| Bench (CPU s / wall s) | tt | ss | ff | CPU sum | Budget a corner |
|---|---|---|---|---|---|
| cm | 234 / 117 | 233 / 117 | 212 / 94 | 679 | 600 |
| detector | 191 / 218 | 189 / 246 | 187 / 236 | 567 | 600 |
| logic | 72 / 90 | | | 72 | 600 |
| loop | 1111 / 1122 | 1209 / 1207 | 1222 / 1017 | 3542 | 1800 |
| model | 338 / 481 | 355 / 493 | 403 / 481 | 1096 | 600 |
| quad | 215 / 240 | 205 / 233 | 239 / 258 | 659 | 600 |
| startup | 143 / 163 | 136 / 154 | 153 / 173 | 432 | 600 |
| synthesis | 1 / 1 | | | 1 | 600 |
| vco | 573 / 532 | 761 / 675 | 652 / 599 | 1986 | 600 (over at ss and ff) |

| Fault run (CPU s / wall s) | tt | ss | ff | CPU sum |
|---|---|---|---|---|
| logic_lock_count (logic bench) | 59 / 59 | | | 59 |
| pump_leg_label (model bench) | 294 / 295 | 357 / 358 | 373 / 373 | 1025 |
| window_busy_length (detector bench) | 167 / 167 | 168 / 168 | 175 / 175 | 511 |

The spec check took 1252 s wall and the faults check 670 s. The benches and fault runs printed 177 CPU minutes, and the whole `.ci/run` took 32 minutes 17 seconds wall. The next whole run, of commit 5fa03da with the pending row taken out, ended in SIGNOFF OPEN in 33 minutes 33 seconds and printed 179 CPU minutes, with every bench within 11% of the CPU times above (vco 549, 728 and 624 s). The loop bench is the critical path at about 20 minutes a corner: its settling run alone takes 8 to 10 minutes of simulated 500 ns.

## Changes in the b60d3e5 run

| Change | Bench | Effect |
|---|---|---|
| Only the worst part runs again with the common-mode loop matched, beside its preset | loop | half the offset run's CPU time (two of its four workers) |
| Band 16 is a probe, and a step that stopped one oscillator run caps the later ones | model | one oscillator run at ss and ff, and about 90 CPU s of stopped runs at ff |
| Window sweep, filter testbench and bias restart run for the lock inputs | model | about 75 CPU s a corner added |
| Operating points by gmin stepping from the start; common-mode runs at the sweep's shorter step | vco | 3% of the work at tt and ss, 5% at ff (`doc/notes/vco-bench-cpu.md`) |

The sign-off run of commit c97c128 printed 243 CPU minutes and took 42 minutes 27 seconds. Most of the drop to 177 minutes is the lighter load on the machine, not the changes above.

## Planned additions

| Addition | Estimate | Source of the estimate |
|---|---|---|
| The wire2x bench, every wire load doubled | up to 20 CPU minutes a corner, 60 in all | the model and vco benches it repeats |

With it the f3b0409 run would have printed about 280 CPU minutes, close to the 300, so the cuts below are needed as well.

## Cuts that pay for them

- The wire2x bench should reuse the model and vco benches' searches, measuring only the bands and points its rows need.
- The matched offset runs of the other 19 seeds were dropped in this run.
- The faults check runs the model bench at every corner for the pump code-leg fault (17 CPU minutes), which is caught at all three.

## What still costs in the vco bench

The vco bench printed 573, 761 and 652 CPU s, over its 600 at ss and ff. Its time goes into 64 band-end runs that each hold a whole fb period, about 10 ring periods.

- The 5 ps limit on the step holds 63 of the 72 runs at ss and carries 92% of their CPU time, while 50 points a period would need half the points. Longer steps stop these runs on "timestep too small", and at ff the runs at 5 ps already read about 0.1% off those at 3 ps, so a longer step costs accuracy.
- A shorter run loses the last ring cycle of the frequency window or the divider's second edge, and moved figures by up to 0.29% in the attempts of `doc/notes/vco-bench-cpu.md`.
- At ff 17 runs still stop at 4.3 to 5 ps and run again at 3 ps (92 CPU s).
- The probe runs (2 to 5%) could be folded into band 0's first run.
