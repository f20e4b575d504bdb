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

## Results of the crossings run

Every figure in this section is from the schematic, with wire loads, on the netlists of commit 1ae82e7. The run was made once with

```
make -j3 build/crossings/vco/{ss_hot,ff_cold,ff_hot_low,ss_fast_rc,ff_slow_rc}/status \
         build/crossings/startup/{ss_hot,ff_cold,ff_hot_low,ss_fast_rc,ff_slow_rc}/status crossings
```

which is `make -j3 crossings` with the vco and start-up runs named first, so that make started them ahead of the block testbenches. The machine was shared with other runs throughout (load 6 to 11 on 8 cores). The vco and start-up benches finished at every crossing. The block testbenches were stopped at 05:55 UTC, during the ff_hot_low crossing, to keep to the time set for the run, so the summary target never ran and `build/crossings/summary.md` was not written. The figures below are read from each run's `status` and `output.txt`.

### Oscillator

The vco bench measures every band at dV = -0.25 and +0.25 V with the buffers, taps and divider loaded, fed from the bias block's own operating point at that crossing. Every run passed.

| Figure | Limit | ss_hot | ff_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|
| ring current from the bias block, µA |  | 44.3 | 41.4 | 66.9 | 43.4 | 44.6 |
| fmin_ghz | at most 2.4 | 0.942 | 1.739 | 2.034 | 1.869 | 0.955 |
| fmax_ghz | at least 4.0 | 4.401 | 10.533 | 9.393 | 9.875 | 4.805 |
| bands working |  | 32 | 32 | 32 | 32 | 32 |
| overlap_pct | at least 5 | 5.71 | 19.42 | 6.26 | 12.83 | 12.69 |
| divider_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| count_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| trim_code_min | at least 6.3 | 34.2 | 12.2 | 25.1 | 15.2 | 21.6 |
| trim_code_max | at most 56.7 | 62.5 | 13.6 | 28.2 | 18.0 | 32.0 |
| cpu_s |  | 1241 | 1835 | 983 | 925 | 1065 |
| band and code at N = 6 | | 13, 34.2 | 1, 12.2 | 1, 25.1 | 0, 16.1 | 12, 21.6 |
| band and code at N = 10 | | 29, 62.5 | 7, 13.6 | 8, 28.2 | 7, 18.0 | 27, 32.0 |

The least overlap is between bands 30 and 31 at every crossing.

### Start-up

The start-up bench ramps the supply from 0 V in 20 ns with pd low, compares the bias block with its steady-supply operating point, starts the ring at band 11 by the same ramp and one `.ic` kick, and draws 20 seeds of threshold offsets on the bias block's 164 transistors. Every run passed, and every ramped current and voltage ended within 0.01% of the operating point.

| Figure | ss_hot | ff_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| bias_started | 1 | 1 | 1 | 1 | 1 |
| ring_started | 1 | 1 | 1 | 1 | 1 |
| frequency at band 11, GHz | 2.142 | 4.364 | 4.577 | 4.459 | 2.177 |
| ibcp, µA | 7.93 | 12.75 | 12.00 | 10.56 | 8.93 |
| ibring, µA | 44.3 | 41.4 | 66.9 | 43.4 | 44.6 |
| ibcp over the seeds, sigma and worst, % | 4.8, 12.4 | 5.3, 14.4 | 4.9, 12.4 | 3.7, 9.2 | 4.7, 12.6 |
| ibring over the seeds, sigma and worst, % | 1.9, 4.1 | 4.5, 9.9 | 1.9, 4.2 | 4.5, 10.2 | 2.5, 5.3 |
| cpu_s | 197 | 279 | 270 | 267 | 261 |

### Block testbenches

| Bench | ss_hot | ff_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| bias_tb | passed | passed | passed | not run | not run |
| divider_tb | passed | passed | passed | not run | not run |
| filter_tb | passed | passed | passed | not run | not run |
| pfd_tb | failed (timestep too small) | passed | passed | not run | not run |
| pump_tb | failed | stopped | stopped | not run | not run |
| quadbuf_tb | passed | passed | stopped | not run | not run |
| receiver_tb | passed | passed | not run | not run | not run |
| ring_steer_cold | passed | passed | not run | not run | not run |

| Bench | Figure | ss_hot | ff_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|
| bias_tb | ibring, µA | 42.7 | 41.2 | 65.1 | not run | not run |
| bias_tb | ibcp, µA | 7.99 | 13.20 | 12.04 | not run | not run |
| bias_tb | Icp·R, V | 0.1150 | 0.1267 | 0.1156 | not run | not run |
| bias_tb | ring current within 90% on the 1 µs ramp, ns | 914 | 723 | 905 | not run | not run |
| bias_tb | power, µW | 85 | 98 | 128 | not run | not run |
| bias_tb | power-down supply current, nA | 7257 | 27 | 12466 | not run | not run |
| divider_tb | cases with the right N and ckcnt = fclk/4 | 10/10 | 10/10 | 10/10 | not run | not run |
| divider_tb | clock edge to fb at 3.2 GHz, ps | 210 | 183 | 189 | not run | not run |
| divider_tb | supply at 3.2 GHz and N = 8, µA | 16.0 | 15.7 | 15.6 | not run | not run |
| filter_tb | forced dV, V | +0.190/-0.190 | +0.210/-0.210 | +0.190/-0.190 | not run | not run |
| filter_tb | force settling to 2 mV, worst line, ns | 194 | 84 | 85 | not run | not run |
| filter_tb | hold leakage, worst line, nA | 0.53 | 0.11 | 0.85 | not run | not run |
| pfd_tb | window trip points, ps | 39.375/-38.125 (search step failed) | 20.625/-19.375 | 13.125/-13.125 | not run | not run |
| pfd_tb | reset pulse at zero delay (ps), power (µW) | 70.8, 124 | 51.0, 148 | 60.2, 133 | not run | not run |
| pfd_tb | hold clears UP, DN and window | yes | yes | yes | not run | not run |
| pump_tb | code 30 up, down, code x ibcp/16, µA | 15.64, 15.70, 15.62 | stopped | stopped | not run | not run |
| pump_tb | up-down mismatch at dV = ±0.25 V, code 30, % | 4.47 | stopped | stopped | not run | not run |
| pump_tb | lock-like power at code 30, µW | 98 | stopped | stopped | not run | not run |
| pump_tb | common mode after a -50 mV step | not within 5 mV, -47.8 mV at 300 ns | stopped | stopped | not run | not run |
| quadbuf_tb | failures | 0 | 0 | stopped | not run | not run |
| quadbuf_tb | quadbuf delay rise/fall at 3.2 GHz, ps | 41.7/38.9 | 5.9/6.7 | stopped | not run | not run |
| quadbuf_tb | tapbuf delay rise/fall at 3.2 GHz, ps | 42.5/43.6 | 17.6/21.0 | stopped | not run | not run |
| quadbuf_tb | quadbuf rail to rail up to, GHz | 6 | 12 | stopped | not run | not run |
| quadbuf_tb | tapbuf rail to rail up to, GHz | 8 | 12 | stopped | not run | not run |
| receiver_tb | delay rise/fall, ps | 10.0/10.5 | 6.3/6.5 | not run | not run | not run |
| receiver_tb | swing, V | 0.276 | 0.200 | not run | not run | not run |
| ring_steer_cold | band 16 at dV = -0.25/0/+0.25 V, GHz | 2.27/2.40/2.81 | 5.34/5.58/6.95 | not run | not run | not run |
| ring_steer_cold | least VDS - VDSsat over dV = ±0.2 V, mV | -74 | 4 | not run | not run | not run |

### Findings

- The oscillator covers 2.4 to 4.0 GHz at every crossing, with all 32 bands running and the divider and counter counting right at both ends of every band. The top of the range is tightest when the ring is slow: ss_hot reaches 4.40 GHz and ff_slow_rc 4.80 GHz.
- trim_code_max misses its limit at ss_hot, at 62.5 against at most 56.7. N = 10 picks band 29 (3.86 to 4.20 GHz), whose gain is 0.69 GHz/V, so the code is still inside the 6-bit range but leaves almost none of the 10% margin. The code scales with N over the band's gain. At ss_hot the bands that N = 6 to 10 pick have only 0.69 to 0.76 GHz/V, so the code runs from 34.2 at N = 6 to 62.5 at N = 10. Every other crossing stays between 12.2 and 32.0.
- The band overlap is least at ss_hot (5.71% between bands 30 and 31) and ff_hot_low (6.26%), inside the 5% limit with little to spare.
- The vco bench used 925 to 1835 CPU seconds a crossing. ff_cold took the most (30.6 CPU minutes), well above the 16 to 20 minutes seen at tt.
- Every start-up run started. The ramped bias currents and voltages end within 0.01% of the operating point, and the ring at band 11 runs at 2.14 GHz (ss_hot) to 4.58 GHz (ff_hot_low). Over the 20 offset seeds ibcp moves by 3.7 to 5.3% sigma (worst seed 9.2 to 14.4%), which is beyond the 5% that the bandwidth budget allows for Icp tracking.
- The bias block draws 7.26 µA in power-down at ss_hot (2.78 µA of it still out of the ibring output) and 12.5 µA at ff_hot_low, against 27 nA at ff_cold. The restart after power-down still reaches the same currents. No specification row covers the power-down current.
- `pfd_tb` failed at ss_hot on "timestep too small" at 9.5 ns (node `vhold#branch`) in one step of the search for the negative trip point. The bench went on and printed trip points of +39.4 and -38.1 ps, and the hold still clears UP, DN and the window. The earlier run on commit ec63add met the same error at ff_hot_low. - The detector window's trip point spreads widely over the crossings in `pfd_tb`: +39.4 ps at ss_hot, +20.6 ps at ff_cold and +13.1 ps at ff_hot_low. The window trip row (20 to 40 ps) is measured by the detector bench, which was not run here, but the ff_hot_low figure is 6.9 ps below its lower bound and ss_hot is 0.6 ps inside its upper bound.
- The quadrature buffer's delay at ff_cold reads 5.9/6.7 ps at 3.2 GHz and 554 ps at 1.7 GHz, while the tap buffer reads 17.6/21.0 ps. Such figures point at the bench pairing the wrong input and output edges rather than at the buffer, so they should not be used until the bench is checked. The bench still counts no failure there.
- The pump testbench's common-mode step does not settle at ss_hot (-47.8 mV left of -50 mV at 300 ns), as at tt, and its up-down mismatch at dV = ±0.25 V is 4.47%.
- The ring's steering stage leaves saturation inside dV = ±0.2 V at ss_hot (-74 mV) but not at ff_cold (+4 mV). Band 16 at ss_hot spans 2.27, 2.40 and 2.81 GHz at dV = -0.25, 0 and +0.25 V.

### Not run

- At ss_fast_rc and ff_slow_rc no block testbench was run, and at ff_hot_low `receiver_tb` and `ring_steer_cold` were not started.
- `pump_tb` at ff_cold and ff_hot_low and `quadbuf_tb` at ff_hot_low were stopped while running and left no figures.
- `make crossings` did not reach its summary step, so `build/crossings/summary.md` does not exist for this run.
- No mismatch was drawn in the block testbenches, apart from the single-device offsets that `quadbuf_tb` applies itself.

## Earlier results at the corners

The figures in this section are from the schematic of commit 0964278, before the ring, buffer, divider, bias, detector and pump changes that followed it, with wire loads. They were made once by `make block-corners` with the bench list above, and the three long benches were run at tt alone by the runner that `make dev` calls (`python3 -m bafra.devbench run BENCH --corner tt`). Their crossing figures are replaced by the run above and are left out here. The wall time of each single-threaded run at tt, which is close to its CPU time, is given in the last table.

### One figure per block

| Block | Bench | Figure | tt | ss | ff |
|---|---|---|---|---|---|
| bias | bias_tb | Icp·R (ibcp × 12 kΩ × rscale), V | 0.1200 | 0.1122 | 0.1281 |
| receiver | receiver_tb | delay rise/fall, ps | 8.1/8.4 | 11.4/11.2 | 6.6/6.8 |
| detector | pfd_tb | window trip points, ps | +24.4/-23.1 | no run | no run |
| pump | pump_tb | up current at code 30, lines at VCM, µA | 18.19 | no run | no run |
| filter | filter_tb | forced dV, V | +0.200 | +0.190 | +0.210 |
| ring | ring_steer_cold | band 16 at dV = -0.25/0/+0.25 V, GHz | 3.54/3.82/4.10 | 2.38/2.71/3.02 | 5.52/5.80/6.11 |
| quadrature buffer | quadbuf_tb | delay rise/fall at 3.2 GHz, ps | 48.4/50.3 | 61.6/62.8 | 38.2/40.1 |
| tap buffer | quadbuf_tb | delay rise/fall at 3.2 GHz, ps | 28.6/31.2 | 38.1/40.6 | 20.9/23.1 |
| divider | divider_tb | cases with the right N and ckcnt = fclk/4 (N = 6 to 10 at 3.2 and 6.5 GHz) | 10/10 | 10/10 | 10/10 |

### More figures

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| bias_tb | ibring, µA | 40.0 | 24.6 | 72.5 |
| bias_tb | ibcp, µA | 10.00 | 7.79 | 13.35 |
| bias_tb | ring current within 90% on the 1 µs ramp, ns | 913 | 913 | 917 |
| bias_tb | power, µW | 68 | 43 | 122 |
| bias_tb | power-down supply current, nA | 6.6 | 0.8 | 320 |
| receiver_tb | swing, V | 0.242 | 0.278 | 0.203 |
| receiver_tb | power, µW | 33.9 | 30.7 | 37.4 |
| filter_tb | force settling to 2 mV, worst line, ns | 132 | 196 | 84 |
| filter_tb | preset settling, ns | 21 | 35 | 12 |
| filter_tb | hold leakage, worst line, nA | 0.07 | 0.04 | 0.40 |
| divider_tb | clk to fb delay, ps | 17.2 to 18.6 | 22.7 to 24.2 | 13.1 to 14.5 |
| divider_tb | supply at 3.2 GHz and N = 8, µA | 12.8 | 12.0 | 14.9 |
| quadbuf_tb | quadbuf duty at 3.2 GHz, % | 50.6 | 50.4 | 50.6 |
| quadbuf_tb | quadbuf supply at 3.2 GHz, µA | 44 | 37 | 68 |
| quadbuf_tb | quadbuf worst rising-edge shift from 15 mV on one device, ps | 1.80 | 2.19 | 1.63 |
| quadbuf_tb | quadbuf rail to rail up to, GHz | 8 | 6 | 10 |
| quadbuf_tb | tapbuf rail to rail up to, GHz | 12 | 12 | 12 |
| ring_steer_cold | least VDS - VDSsat in the steering stage over dV = ±0.2 V, mV | -15 | -55 | -23 |
| ring_start | band 12 at dV = 0, GHz | 3.25 | 2.30 (failed) | 4.98 |
| ring_start | swing of p1, V | 0.201 | 0.190 | 0.208 |
| ring_drift | band 12 at -40, 25 and 125 C (0.7 V), then 0.665 and 0.735 V (25 C), GHz | 3.25/3.25/3.28/3.23/3.27 | 2.31/2.30/2.32/2.29/2.31 | 4.91/4.91/4.95/4.88/4.93 |

`ring_drift` sets its own temperatures and supplies, so only the models and the passives of a corner reach it. The ring benches feed ibring from an ideal 40 µA/rscale source, not from the bias block.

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

### Findings at the corners

That run found at the corners:

- Icp·R moves by -6.5% at ss and +6.8% at ff about its tt value, against the 5% that the bandwidth budget (BAFRA architecture, Budgets) allows for pump and resistor tracking.
- The forced differential setting follows the supply (±0.190 V at 0.665 V, ±0.210 V at 0.735 V), because the ladder taps are fractions of VDD. A gain measurement that divides by 0.4 V between the two settings is then 5% off at the supply ends.
- The ring benches feed ibring from an ideal 40 µA/rscale source, while the bias block gives 24.6 µA at ss and 72.5 µA at ff. Ring figures from `benches/dev` therefore read high at ss and low at ff against the whole oscillator, which the vco bench measures with the bias block in place.
- `ring_start` fails at ss because its 6 ns window holds only 13 of its 16 periods at 2.3 GHz. The ring itself runs there.
- `pfd_tb` (8 minutes), `pump_tb` (8.5 minutes) and `ring_tb` (17 minutes) were run at tt alone, and no mismatch was drawn apart from the single-device offsets that `quadbuf_tb` applies itself.
