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

Figures are from the schematic (leaf cells and netlists as committed, with wire loads), from one sign-off run of `make test` (`.ci/run` in a clean clone of commit df7f11e with an empty HOME; each bench's `command.log` under `build/signoff/bafra/spec`). Later commits change documents, `signoff/pending` and the loop bench's run limit only. No figure comes from a model except the loop bandwidth over the offset seeds, which the open-loop gain computes from measured pump currents and oscillator gain. Corners: tt is 0.7 V and 25 C, ss is 0.665 V and -40 C with passives 20% high, ff is 0.735 V and 125 C with passives 20% low.

| Row (bench.figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low (vco.fmin_ghz) | at most 2.4 GHz | 1.19 GHz | 0.81 GHz | 2.07 GHz |
| range_high (vco.fmax_ghz) | at least 4.0 GHz | 6.84 GHz | 4.88 GHz | 9.65 GHz |
| band_overlap (vco.overlap_pct) | at least 5% | 16.3% | 19.0% | 6.7% |
| divider_count (vco.divider_ok) | 1 | 1 | 1 | 0 (band 0, unmet) |
| counter_count (vco.count_ok) | 1 | 1 | 1 | 1 |
| trim_code_low, trim_code_high (vco.trim_code_min, max) | 6.3 to 56.7 | 15.5 to 20.6 | 16.1 to 23.5 | 25.4 to 28.6 |
| quadrature (quad.error_deg) | at most 3 degrees | 5.5 (unmet) | 33.7 (unmet) | 5.6 (unmet) |
| quadrature_seeds (quad.seeds) | at least 20 | 20 | 20 | 20 |
| window_trip_up (detector.trip_up_ps) | 20 to 40 ps | 29.0 ps | 43.0 ps (unmet) | 19.8 ps (unmet) |
| window_trip_down (detector.trip_down_ps) | 20 to 40 ps | 26.8 ps | 36.8 ps | 21.5 ps |
| startup_bias, startup_ring (startup.bias_started, ring_started) | 1 | no figure (run stopped) | 1, 1 | 1, 1 |
| lock_typical, lock (loop.locked) | 1 | no figure (the run hit its 60-minute limit) | no figure (stopped in the preset) | no figure (stopped at 0.1 ns) |
| static_phase_error, reference_spur, power (loop) | 15 ps, -35 dBc, 20 mW | no figure | no figure | no figure |

The quad bench prints the mean and sigma of each spacing: at tt the sigmas are 1.7 to 2.6 degrees and at ff 2.3 to 2.6, with the buffers' first and output stages carrying 83% of the variance at tt and the ring tails 42% at ff. At ss one seed runs its ring at 2.0 GHz in the chosen band, and the other 19 stay within 8.6 degrees. The matched part is within 0.2 degrees at every corner. The start-up bench also prints the spread of the bias currents over 20 seeds: ibring 4.7% at ss and 2.3% at ff, ibcp 4.8% and 4.5%.

CPU time of each bench (`cpu_s`, seconds, in the same run with eight benches sharing the 8 cores):

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| vco | 1713 | 2270 | 2026 | 600 |
| quad | 1142 | 810 | 1006 | 600 |
| detector | 370 | 375 | 330 | 600 |
| startup | stopped | 262 | 310 | 600 |
| loop | over 3600 (stopped at the run limit) | stopped | stopped | 1800 |

The loop bench ran the offset run at every corner: 9, 11 and 9 of the 20 seeds at tt, ss and ff leave one detector flop set, so the worst part is one that cannot lock (seed 5 at every corner). At tt its whole-loop run was still going when the bench reached its 60-minute run limit, which is now 150 minutes. At ss the preset's forced oscillator run found no operating point with that part's offsets, and at ff the loop run stopped at 0.1 ns on a time step at the reference input (`doc/notes/loop-worst-seed.md`). The last sign-off line of that run was `SIGNOFF FAIL`, because the rows that failed for the first time there (power, startup_bias, startup_ring, divider_count and seed_phase_margin) were listed in `signoff/pending` only after it.

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

![Tuning curves at the three corners](doc/plots/tuning.png)

The plot is made by `make plots` (`python3 -m bafra.plots`) from the vco run folders of the same sign-off run.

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
