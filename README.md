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

Figures are from the schematic (leaf cells and netlists as committed, with wire loads), from one sign-off run of `make test` (`.ci/run` in a clean clone of commit 3528465, with an empty HOME; `build/signoff/bafra/report.json` and each bench's `command.log`). Later commits change documents, plus one that drops an unread per-run CPU figure from the bench code. No figure here comes from a model, which is not built yet. Corners: tt is 0.7 V and 25 C, ss is 0.665 V and 125 C with passives 20% high, ff is 0.735 V and -40 C with passives 20% low.

| Row (bench.figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low (vco.fmin_ghz) | at most 2.4 GHz | 1.29 GHz | 1.09 GHz | no run (operating point) |
| range_high (vco.fmax_ghz) | at least 4.0 GHz | 6.38 GHz | 4.53 GHz | no run (operating point) |
| band_overlap (vco.overlap_pct) | at least 5% | 6.6% | 3.5% (unmet) | no run (operating point) |
| lock_typical, lock (loop.locked) | 1 | 1 | 1 | no run (operating point) |
| static_phase_error (loop.phase_error_ps) | at most 15 ps | 0.18 ps | 3.5 ps | no run |
| reference_spur (loop.spur_dbc) | at most -35 dBc | -100 dBc | -77 dBc | no run |
| power (loop.power_mw) | at most 20 mW | 2.38 mW | | |

The loop bench also prints the measured reference step (`step_ps`, 50.0 ps at tt and ss), the preset it chose (band 11 and pump code 31 at tt, band 19 and code 63 at ss) and its CPU time (`cpu_s`, 29 minutes at tt and 27 at ss with the other benches running beside it, 22 minutes alone in the last step of the bring-up in `doc/bringup.md`). The vco bench took 23 minutes of CPU at tt in two worker processes. The sign-off run took 30 minutes on 8 cores. Matched devices only: the static phase error has no mismatch in it yet. Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

![Tuning curves at tt](doc/plots/tuning_tt.png) ![Lock transient at tt](doc/plots/lock_tt.png)

The plots are made by `python3 -m bafra.plots` from the vco and loop run folders at tt of the same sign-off run (`make plots` makes them afresh).

## Running it

Every command installs what it needs (Python packages from `requirements.txt`) and builds every netlist from the schematics first.

| Command | What it does |
|---|---|
| `make main` | The loop bench at the typical corner (`signoff sim signoff/bafra.toml loop --corner tt`) and its lock plot, `doc/plots/lock_tt.png` |
| `make test` | The unit tests, then `signoff run signoff/bafra.toml` whole; prints `signoff/pending` and fails on a failed sign-off |
| `make plots` | The tuning curves of the three corners and the lock transient at tt, from the run folders of the last `make test` |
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
| `bafra/` | Deck writing, seeded mismatch, the offset run, waveform measurements, the loop's open-loop gain, the pump trim and plots |
| `tests/` | Unit tests of the measurement code; `tests/faults/` holds the planted circuit fault |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings, bring-up record and design notes |
