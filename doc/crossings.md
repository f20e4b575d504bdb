# Block benches at the corners and crossings

The block testbenches in `benches/dev` carry no corner of their own. Each deck includes a generated header for the process, temperature, supply and passive scale, and names its netlists through placeholders in its include lines, so one deck runs at every corner of the limits file and at every crossing, from any clone.

## Running one bench

```
make dev BENCH=ring_tb CORNER=ss
```

The target builds the netlists and runs `python3 -m bafra.devbench run`, which writes the run folder `build/dev/BENCH/CORNER/` with:

- `header.spice`, holding the model file of the process under `$PDK_ROOT`, `.temp`, `.param vdd` and the corner's rscale, cscale and wscale;
- `.spiceinit`, which loads the BSIM-CMG OSDI model and sets `num_threads=1`;
- the deck, with `{header}`, `{build}` and `{netlist}` in its include lines replaced by paths relative to the run folder, and an end-of-run marker before the last `.endc`;
- the ngspice log and `results.txt`, the lines the bench prints without ngspice's progress lines.

The run exits non-zero when ngspice does, when the log holds an error (a failed `meas` included), when the bench prints a failed case (`failed`, `FAIL`, or `FAILURES` above 0), or when the end-of-run marker is missing. A failed ASAP7 run can exit 0, so the log is always read. A warning that gmin or source stepping failed is not counted, because the operating point can still converge, and a run whose operating point never converges aborts and fails.

The supply reaches every deck as the parameter `vdd`, the name the sign-off header uses. A deck that uses another name inside its circuit (`vsup`, `supply`) sets it from `vdd` in one line. The runner refuses a deck that still holds a `.temp`, a passive scale or an include line without a placeholder, and a unit test checks every deck in `benches/dev` for this.

## Corners and crossings

| Name | Models | Supply | Temperature | rscale = cscale |
|---|---|---|---|---|
| tt | TT | 0.7 V | 25 C | 1.0 |
| ss | SS | 0.665 V | -40 C | 1.2 |
| ff | FF | 0.735 V | 125 C | 0.8 |
| ss_hot | SS | 0.665 V | 125 C | 1.2 |
| ff_cold | FF | 0.735 V | -40 C | 0.8 |
| ff_hot_low | FF | 0.665 V | 125 C | 0.8 |
| ss_fast_rc | SS | 0.665 V | -40 C | 0.8 |
| ff_slow_rc | FF | 0.735 V | 125 C | 1.2 |

wscale is 1 everywhere. The corners come from the locked limits file and the crossings from `CROSSINGS` in `bafra/decks.py`. The `--corner` option of the vco and loop benches takes a crossing as well.

## The crossings run

```
make -j4 crossings
```

At every crossing this runs the shortest dev bench of each block (`bias_tb`, `divider_tb`, `filter_tb`, `pfd_tb`, `pump_tb`, `quadbuf_tb` for both buffers, `receiver_tb`, and `ring_steer_cold` for the ring), the start-up bench `benches/startup.py` and the vco bench. The ring takes `ring_steer_cold` rather than the shorter `ring_start`, because the 6 ns window of `ring_start` holds its 16 periods only above 2.7 GHz and band 12 runs near 2.3 GHz at the slow corners.

Every run is a make target of its own and writes its output, error output and a status line to `build/crossings/BENCH/CROSSING/`. A run that fails is recorded with the last line of its error output and never stops make. The summary `build/crossings/summary.md` lists every status and every run's printed lines, and the target exits non-zero at the end if any run failed or left no record. A missing start-up bench counts as a failed run. A run is repeated only when a netlist, a deck or the runner has changed, so `build/crossings` must be removed to force a fresh run. Note that `-j4` can run four vco benches of two workers each.

`make block-corners` runs the dev benches in the same way at all eight corners and crossings into `build/block-corners/`. The long ones can be left out by naming the rest, as for the results below:

```
make -j2 block-corners BLOCK_BENCHES="bias_tb divider_tb filter_tb quadbuf_tb receiver_tb ring_steer_cold ring_start ring_drift"
```

## First results

Every figure in this section is from the schematic: the leaf cells and netlists of commit 0964278, before the ring, buffer, divider, bias, detector and pump changes that followed it, with wire loads. The runs were made once by `make block-corners` with the bench list above (64 runs, 61 passed), and the three long benches were run at tt alone by the runner that `make dev` calls (`python3 -m bafra.devbench run BENCH --corner tt`). The wall time of each single-threaded run at tt, which is close to its CPU time, is given in the last table.

### One figure per block

| Block | Bench | Figure | tt | ss | ff | ss_hot | ff_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | bias_tb | Icp·R (ibcp × 12 kΩ × rscale), V | 0.1200 | 0.1122 | 0.1281 | 0.1131 | 0.1269 | 0.1141 | 0.1102 | 0.1303 |
| receiver | receiver_tb | delay rise/fall, ps | 8.1/8.4 | 11.4/11.2 | 6.6/6.8 | 10.2/10.4 | 6.3/6.5 | 7.1/7.3 | 9.5/9.3 | 8.2/8.0 |
| detector | pfd_tb | window trip points, ps | +24.4/-23.1 | no run | no run | no run | no run | no run | no run | no run |
| pump | pump_tb | up current at code 30, lines at VCM, µA | 18.19 | no run | no run | no run | no run | no run | no run | no run |
| filter | filter_tb | forced dV, V | +0.200 | +0.190 | +0.210 | +0.190 | +0.210 | +0.190 | +0.190 | +0.210 |
| ring | ring_steer_cold | band 16 at dV = -0.25/0/+0.25 V, GHz | 3.54/3.82/4.10 | 2.38/2.71/3.02 | 5.52/5.80/6.11 | 2.55/2.69/2.83 | 5.36/5.83/6.34 | 5.43/5.74/6.05 | 5.09/5.91/6.38 | 2.51/2.69/2.89 |
| quadrature buffer | quadbuf_tb | delay rise/fall at 3.2 GHz, ps | 48.4/50.3 | 61.6/62.8 | 38.2/40.1 | 69.8/68.0 | 33.0/36.1 | 40.0/42.0 | 48.2/50.2 | 48.0/49.9 |
| tap buffer | quadbuf_tb | delay rise/fall at 3.2 GHz, ps | 28.6/31.2 | 38.1/40.6 | 20.9/23.1 | 42.5/43.6 | 17.6/21.0 | 22.2/24.6 | 28.1/30.8 | 28.5/30.8 |
| divider | divider_tb | cases with the right N and ckcnt = fclk/4 (N = 6 to 10 at 3.2 and 6.5 GHz) | 10/10 | 10/10 | 10/10 | 10/10 | 10/10 | 10/10 | 10/10 | 10/10 |

### More figures

| Bench | Figure | tt | ss | ff | ss_hot | ff_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| bias_tb | ibring, µA | 40.0 | 24.6 | 72.5 | 41.1 | 42.5 | 64.1 | 43.5 | 44.8 |
| bias_tb | ibcp, µA | 10.00 | 7.79 | 13.35 | 7.86 | 13.22 | 11.88 | 11.48 | 9.05 |
| bias_tb | ring current within 90% on the 1 µs ramp, ns | 913 | 913 | 917 | 924 | 921 | 923 | 932 | 899 |
| bias_tb | power, µW | 68 | 43 | 122 | 63 | 81 | 98 | 72 | 76 |
| bias_tb | power-down supply current, nA | 6.6 | 0.8 | 320 | 158 | 0.5 | 300 | 0.2 | 320 |
| receiver_tb | swing, V | 0.242 | 0.278 | 0.203 | 0.276 | 0.200 | 0.197 | 0.187 | 0.301 |
| receiver_tb | power, µW | 33.9 | 30.7 | 37.4 | 30.5 | 36.8 | 32.8 | 30.9 | 37.0 |
| filter_tb | force settling to 2 mV, worst line, ns | 132 | 196 | 84 | 194 | 84 | 85 | 94 | 182 |
| filter_tb | preset settling, ns | 21 | 35 | 12 | 33 | 12 | 14 | 21 | 24 |
| filter_tb | hold leakage, worst line, nA | 0.07 | 0.04 | 0.40 | 0.53 | 0.11 | 0.85 | 0.04 | 0.40 |
| divider_tb | clk to fb delay, ps | 17.2 to 18.6 | 22.7 to 24.2 | 13.1 to 14.5 | 25.7 to 27.5 | 11.7 to 12.9 | 14.6 to 16.0 | 18.4 to 19.7 | 16.1 to 17.5 |
| divider_tb | supply at 3.2 GHz and N = 8, µA | 12.8 | 12.0 | 14.9 | 13.3 | 12.9 | 12.9 | 9.7 | 17.5 |
| quadbuf_tb | quadbuf duty at 3.2 GHz, % | 50.6 | 50.4 | 50.6 | 49.4 | 51.0 | 50.6 | 50.6 | 50.6 |
| quadbuf_tb | quadbuf supply at 3.2 GHz, µA | 44 | 37 | 68 | 45 | 48 | 52 | 28 | 75 |
| quadbuf_tb | quadbuf worst rising-edge shift from 15 mV on one device, ps | 1.80 | 2.19 | 1.63 | 2.04 | 1.57 | 1.82 | 2.13 | 1.65 |
| quadbuf_tb | quadbuf rail to rail up to, GHz | 8 | 6 | 10 | 4 | 12 | 8 | 8 | 7 |
| quadbuf_tb | tapbuf rail to rail up to, GHz | 12 | 12 | 12 | 8 | 12 | 12 | 12 | 12 |
| ring_steer_cold | least VDS - VDSsat in the steering stage over dV = ±0.2 V, mV | -15 | -55 | -23 | -62 | -10 | -50 | -78 | -13 |
| ring_start | band 12 at dV = 0, GHz | 3.25 | 2.30 (failed) | 4.98 | 2.30 (failed) | 4.94 | 4.93 | 5.09 | 2.29 (failed) |
| ring_start | swing of p1, V | 0.201 | 0.190 | 0.208 | 0.194 | 0.207 | 0.196 | 0.163 | 0.242 |
| ring_drift | band 12 at -40, 25 and 125 C (0.7 V), then 0.665 and 0.735 V (25 C), GHz | 3.25/3.25/3.28/3.23/3.27 | 2.31/2.30/2.32/2.29/2.31 | 4.91/4.91/4.95/4.88/4.93 | as ss | as ff | as ff | 5.13/5.04/4.98/5.00/5.07 | 2.16/2.19/2.28/2.19/2.20 |

`ring_drift` sets its own temperatures and supplies, so only the models and the passives of a corner reach it, and ss_hot, ff_cold and ff_hot_low repeat ss or ff. The ring benches feed ibring from an ideal 40 µA/rscale source, not from the bias block.

### At tt alone

| Bench | Figure | tt |
|---|---|---|
| pfd_tb | reset pulse at zero delay, ps | 58.3 |
| pfd_tb | detector power, µW | 135 |
| pump_tb | up-down mismatch at dV = ±0.25 V, code 30, % | 1.22 |
| pump_tb | lock-like power, code 30, µW | 118 |
| pump_tb | common mode within 1 mV after a 50 mV step, ns | 158 |
| ring_tb | band 0 at dV = -0.25 V, GHz | 1.24 |
| ring_tb | band 31 at dV = +0.25 V, GHz | 6.19 |
| ring_tb | least overlap of adjacent bands, % | 6.6 (bands 30 and 31) |
| ring_tb | power in band 11 at dV = 0, mW | 1.65 |

### Run time at tt

| Bench | Wall time, s |
|---|---|
| receiver_tb | 4 |
| filter_tb | 7 |
| ring_start | 13 |
| bias_tb | 23 |
| ring_steer_cold | 34 |
| quadbuf_tb | 39 |
| ring_drift | 47 |
| divider_tb | 118 |
| pfd_tb | 481 |
| pump_tb | 508 |
| ring_tb | 1039 |

## Findings of the first run

- Every block that ran keeps working at every corner and crossing. No run lost its operating point, ff_cold included, and the bias current reaches 90% within 0.94 µs of the start of the 1 µs supply ramp everywhere.
- Icp·R, which the bias block makes as V/R with a resistor of the filter's kind, moves from -8.2% (ss_fast_rc) to +8.6% (ff_slow_rc) about its tt value, and by -6.5% and +6.8% at ss and ff. The bandwidth budget (BAFRA architecture, Budgets) allows 5% for pump and resistor tracking, and only ff_hot_low (-4.9%) stays inside that allowance.
- The forced differential setting follows the supply (±0.190 V at 0.665 V, ±0.210 V at 0.735 V), because the ladder taps are fractions of VDD. A gain measurement that divides by 0.4 V between the two settings is then 5% off at the supply ends, which the bandwidth stack has to carry or the trim has to remove.
- The ring's steering stage leaves saturation inside the ±0.2 V lock range at every corner and crossing, worst at ss_fast_rc (-78 mV on the PMOS source of side a at dV = -0.2 V), ss_hot (-62 mV) and ss (-55 mV). At ss_hot and ff_hot_low the cross-pair tail is also at or below its VDSsat at dV = 0. The frequency still moves monotonically with dV, but band 16 spans only ±5% at ss_hot against ±7.5% at tt.
- In the ring benches the frequency is set mostly by the passives. Band 12 runs at 5.09 GHz on ss transistors with fast passives and at 2.29 GHz on ff transistors with slow ones, so for the ring the crossings with passives against transistors reach further than the corners.
- The receiver's swing follows its load resistor, from 0.187 V at ss_fast_rc to 0.301 V at ff_slow_rc, and its delay stays between 6 and 12 ps.
- The quadrature buffer is slowest when slow and hot, not when slow and cold. At ss_hot its delay is 70 ps and it stays rail to rail only up to the 4 GHz point of the bench (5 GHz fails), which leaves no margin at the top of the output range. The locked ss corner does not show this case.
- The bias block gives ibring = 24.6 µA at ss and 72.5 µA at ff, while the ring benches assume 40 µA/rscale (33.3 and 50 µA). Ring figures from `benches/dev` therefore read high at ss and low at ff against the whole oscillator, which the vco bench measures with the bias block in place.
- `ring_start` fails at ss, ss_hot and ff_slow_rc because its 6 ns window holds only 13 of its 16 periods at 2.3 GHz. The ring itself runs there. This is a limit of the bench, not of the circuit.

## Not run in the first run

- The vco bench and `benches/startup.py` were not run at any crossing in this first run.
- `pfd_tb` (8 minutes), `pump_tb` (8.5 minutes) and `ring_tb` (17 minutes) were run at tt alone, being over the 5 CPU minutes allowed for this run. `make crossings` runs `pfd_tb` and `pump_tb` at every crossing.
- No mismatch was drawn in any of these runs, apart from the single-device offsets that `quadbuf_tb` applies itself.

## Second run, after the corner and mismatch changes

`make -j3 crossings` was started on the netlists of commit ec63add: the ring with band-scaled steering and a split switching tail, the retimed divider, the AC-coupled quadrature buffer, the bias block with unit-bank references, and the first unit pump with the window delay on a resistor. The detector flop loads (877398c) and the pump's unit code legs (a2e3cff) came later and are not in these runs. The run was stopped after the ss_hot, ff_cold and ff_hot_low crossings of the block testbenches, to leave the machine to the sign-off run, so ss_fast_rc, ff_slow_rc, the start-up bench and the vco bench at every crossing were not run by it. The start-up bench was run at all five crossings by hand with the same bias block, and every one started (`doc/notes/bias-ring-reference-offsets.md`).

| Block | Bench | Figure | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| bias | bias_tb | ibring, ibcp after a restart (µA) | 42.7, 7.99 | 41.2, 13.2 | 65.1, 12.0 |
| divider | divider_tb | right N and ckcnt (of 10) | 10 | 10 | 10 |
| filter | filter_tb | forced dV (V) | -0.190 | -0.210 | -0.190 |
| detector | pfd_tb | hold clears UP, DN and window | yes | yes | stopped at 3.3 ns ("timestep too small") |
| pump | pump_tb | common-mode step settles to 5 mV | no (measure out of window) | not run | no (measure out of window) |
| quadbuf | quadbuf_tb | failures | 0 | 0 | 0 |
| receiver | receiver_tb | delay rise, fall (ps) | 10.2, 10.4 | 6.3, 6.5 | 7.1, 7.3 |
| ring | ring_steer_cold | band 16 at dV -0.25, 0, +0.25 (GHz) | 2.27, 2.40, 2.81 | 5.34, 5.58, 6.95 | 5.41, 5.64, 6.14 |

- The pump testbench's common-mode step from -50 mV does not settle to 5 mV within its 300 ns, at tt too, because the unit pump corrects its common mode only through the UP and DN overlap (`doc/notes/pump-mismatch-offset.md`). It stays open in `signoff/pending`.
- The detector testbench stopped on "timestep too small" at ff_hot_low. It was not looked into.
