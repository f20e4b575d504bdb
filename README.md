BAFRA
=====

BAFRA is an integer-N clock synthesizer for a DRAM PHY. It multiplies a 400 MHz reference by N = 6 to 10 and delivers 2.4 to 4.0 GHz on four quadrature phases (CK and DQ take 0 degrees, DQS takes 90). The loop is a fully differential charge-pump PLL on the ASAP7 predictive FinFET models at 0.7 V: a three-state CML detector, a differential pump with common-mode feedback, a symmetric passive filter and a four-stage differential ring with 32 switched bands. Every analog block is drawn at transistor level as an xschem leaf cell, and the closed loop is simulated in ngspice.

## Block diagram

```
 ref ──► receiver ──► ┌─────┐ up±  ┌──────┐ vcp  ┌────────┐ vcp ┌──────────────┐ ck0 ck90
                      │ PFD │─────►│ pump │─────►│ filter │────►│ ring, 4 cells│──► ck180 ck270
           ┌────────► │ CML │ dn±  │ diff │ vcn  │ R C C2 │ vcn │ band[4:0]    │   (quadrature buffers)
           │          └──┬──┘      └──────┘      └────────┘     └──────┬───────┘
           │             └─► window flag                               │ (a tap buffer on every stage)
           │  receiver ◄── fb ◄── divider 6..10 (TSPC) ◄── tap buffer ◄┘
           │                        └─► ckcnt = fvco/4
           └── bias (constant-gm ring current, V/R pump current, vbn, vcm) ──► every block
```

## Results

Figures are from the schematic (leaf cells and netlists as committed, with wire loads), from one sign-off run of `make test` (`.ci/run` in a clean clone of commit 4e3853a with an empty HOME; each bench's `command.log` under `build/signoff/bafra/spec`), which ended `SIGNOFF OPEN`. Later commits change documents and the wording of `signoff/pending` only. Corners: tt is 0.7 V and 25 C, ss is 0.665 V and -40 C with passives 20% high, ff is 0.735 V and 125 C with passives 20% low.

The loop rows come from the loop bench's own runs, all with the worst of 20 offset-run parts drawn on every transistor. locked, static_phase_error, reference_spur and prestep_residue come from its settling run, in which the oscillator and divider are a phase integrator fitted to that part's own oscillator runs and every other block is on transistors. power and the two transistor-loop rows come from ten reference cycles of the whole transistor loop started in lock. The seed bandwidth rows are the loop's open-loop gain computed from each working seed's measured pump gain and the measured oscillator gain.

| Row (bench.figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low (vco.fmin_ghz) | at most 2.4 GHz | 1.19 GHz | 0.81 GHz | 2.06 GHz |
| range_high (vco.fmax_ghz) | at least 4.0 GHz | 6.84 GHz | 4.90 GHz | 9.64 GHz |
| band_overlap (vco.overlap_pct) | at least 5% | 16.4% | 19.1% | 6.9% |
| divider_count, counter_count (vco.divider_ok, count_ok) | 1 | 1, 1 | 1, 1 | 1, 1 |
| trim_code_low, trim_code_high (vco.trim_code_min, max) | 6.3 to 56.7 | 15.5 to 20.6 | 15.9 to 23.3 | 25.3 to 28.4 |
| quadrature (quad.error_deg) | at most 3 degrees | 5.96 (unmet) | 6.95 (unmet) | 5.27 (unmet) |
| quadrature_seeds (quad.seeds) | at least 20 | 20 | 20 | 20 |
| window_trip_up (detector.trip_up_ps) | 20 to 40 ps | 30.6 ps | 45.0 ps (unmet) | 19.8 ps (unmet) |
| window_trip_down (detector.trip_down_ps) | 20 to 40 ps | 28.9 ps | 39.0 ps | 21.5 ps |
| startup_bias, startup_ring (startup.bias_started, ring_started) | 1 | 1, 1 | 1, 1 | 1, 1 |
| offset_seeds (loop.seeds_failing) | 0 | 0 | 0 | 0 |
| lock_typical, lock (loop.locked) | 1 | 1 (seed 4) | 1 (seed 4) | 1 (seed 4) |
| static_phase_error (loop.phase_error_ps) | at most 15 ps | 9.34 ps | 14.56 ps | 7.47 ps |
| reference_spur (loop.spur_dbc) | at most -35 dBc | -78.7 dBc | -79.6 dBc | -70.4 dBc |
| model_agreement (loop.model_error_pct) | at most 20% | no figure (model not built) | no figure | no figure |
| prestep_residue (loop.prestep_residue_ps) | at most 1 ps | 2.33 ps (unmet) | 1.53 ps (unmet) | 1.44 ps (unmet) |
| transistor_loop_count (loop.transistor_count_ok) | 1 | 1 | 1 | 1 |
| transistor_loop_correction (loop.transistor_correction_ok) | 1 | 1 | 0 (unmet) | 1 |
| power (loop.power_mw) | at most 20 mW at tt | 2.56 mW | 1.85 mW | 3.49 mW |
| seed_bandwidth_low, seed_bandwidth_high (loop.seed_bw_min_mhz, max) | 7 to 14 MHz | 7.61 to 13.16 | 6.56 (unmet) to 12.57 | 9.29 to 15.39 (unmet) |
| seed_phase_margin (loop.seed_pm_min_deg) | at least 50 degrees | 60.9 | 58.6 | 60.2 |

Every one of the 20 offset-run parts works at every corner, and the worst (seed 4, +8.0, +13.8 and +8.2 ps of zero-charge offset at tt, ss and ff) locks at every corner (`doc/notes/pfd-reset-through-latch.md`, `doc/notes/loop-worst-seed.md`). The static phase error is the mean over the last 40 cycles of the settling run, whose offset still drifts by about 0.1 ps a cycle there at tt and ss. The quad bench prints the mean and sigma of each spacing (sigmas 1.9 to 3.2 degrees) and the share of each device group: the buffers' first and output stages carry about 80% of the variance at tt and ss, and the ring tails 41% at ff. The matched part is within 0.15 degrees at every corner. The start-up bench also prints the spread of the bias currents over 20 seeds: ibring 3.5%, 4.7% and 2.3% and ibcp 5.1%, 4.8% and 4.5% at tt, ss and ff.

CPU time of each bench (`cpu_s`, seconds, in the same run with eight benches sharing the 8 cores):

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| vco | 1125 | 1559 | 1240 | 600 (unmet) |
| quad | 397 | 372 | 431 | 600 |
| detector | 437 | 433 | 413 | 600 |
| startup | 305 | 304 | 364 | 600 |
| loop | 1832 | 1979 | 1990 | 1800 (unmet) |

The fault run (the window delay's capacitor at minimum length, on the detector bench) took 301 s, and the whole run about 225 CPU minutes against 300. The run shared the machine with other work, with a load of 12 to 16 on the 8 cores while the vco and loop benches ran together.

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

![Tuning curves at the three corners](doc/plots/tuning.png)

![Lock transient at ff](doc/plots/lock_ff.png)

Both plots are made by `make plots` (`python3 -m bafra.plots`) from the run folders of the same sign-off run, the lock transient from the settling run at ff.

## Running it

Every command installs what it needs (Python packages from `requirements.txt`) and builds every netlist from the schematics first.

| Command | What it does |
|---|---|
| `make main` | The loop bench at the typical corner (`signoff sim signoff/bafra.toml loop --corner tt`) and the lock plot of its settling run, `doc/plots/lock_tt.png` |
| `make test` | The unit tests, then `signoff run signoff/bafra.toml` whole; prints `signoff/pending` and fails on a failed sign-off |
| `make plots` | The tuning curves of the three corners and the lock transient at ff, from the run folders of the last `make test` |
| `make dev BENCH=NAME CORNER=NAME` | One block testbench of `benches/dev` at a corner of the limits file or a crossing (`doc/crossings.md`) |
| `make -j4 crossings` | Each block's shortest testbench, the start-up bench and the vco bench at every crossing, with a summary in `build/crossings/summary.md` |
| `make quad-seeds` | The quad bench over 200 seeds at tt, outside CI |

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI, xschem, and the ASAP7 kit under `$PDK_ROOT`.
- Python 3.11 with pip.

## Layout

| Path | Contents |
|---|---|
| `schematic/` | xschem leaf cells, with the reason for each size beside the device |
| `netlist/` | SPICE netlists above the leaf cells: ring, detector, divider, oscillator and top |
| `benches/` | The sign-off command benches (`vco.py`, `quad.py`, `detector.py`, `startup.py`, `loop.py`); `benches/dev/` holds block testbenches and the behavioural stand-ins used to close the loop first |
| `bafra/` | Deck writing, seeded mismatch, the offset run, oscillator runs, the behavioural oscillator of the loop's settling run, waveform measurements, the loop's open-loop gain, the pump trim and plots |
| `tests/` | Unit tests of the measurement code; `tests/faults/` holds the planted circuit fault |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings, bring-up record and design notes |
