BAFRA
=====

BAFRA is an integer-N clock synthesizer for a DRAM PHY. It multiplies a 400 MHz reference by N = 6 to 10 and delivers 2.4 to 4.0 GHz on four quadrature phases (CK and DQ take 0 degrees, DQS takes 90). The loop is a fully differential charge-pump PLL on the ASAP7 predictive FinFET models at 0.7 V: a three-state CML detector, a differential pump with common-mode feedback, a symmetric passive filter and a four-stage differential ring with 32 switched bands. Every analog block is drawn at transistor level as an xschem leaf cell, and the closed loop is simulated in ngspice.

The two filter halves sit on a common plate (vcb) instead of ground. The pump's common-mode amplifier compares the lines' mean with vcm and drives that plate, so it holds the mean at every instant and puts no current on the lines, whose difference alone tunes the ring. The pump's sinks balance the lines' charge by holding the plate at the amplifier's balance level (`doc/notes/pump-common-mode-plate.md`).

## Block diagram

```
 ref ──► receiver ──► ┌─────┐ up±  ┌──────┐ vcp  ┌────────┐ vcp ┌──────────────┐ ck0 ck90
                      │ PFD │─────►│ pump │─────►│ filter │────►│ ring, 4 cells│──► ck180 ck270
           ┌────────► │ CML │ dn±  │ diff │ vcn  │ R C C2 │ vcn │ band[4:0]    │   (quadrature buffers)
           │          └──┬──┘      └──┬───┘      └───┬────┘     └──────┬───────┘
           │             │            └─── vcb ──────┘ (common plate)  │
           │             └─► window flag                               │ (one tap buffer, on stage 1)
           │  receiver ◄── fb ◄── divider 6..10 (TSPC) ◄── tap buffer ◄┘
           │                        └─► ckcnt = fvco/4
           └── bias (constant-gm ring current, V/R pump current, vbn, vcm) ──► every block
```

## Results

Figures are from the schematic (leaf cells and netlists as committed, with wire loads), from one sign-off run of `make test` (`.ci/run` in a clean clone of commit 2ff7fc2 with an empty HOME and a copy of the shared folder beside it; each bench's `command.log` under `build/signoff/bafra/spec`). It ended in SIGNOFF OPEN with 38 of 46 spec items passed and every failure listed in `signoff/pending`, and caught all four faults. The bandwidth, margin, seed and static phase error rows are now judged over the lock voltages that the reach check admits, which is why four rows that passed at one lock voltage each now fail. Later commits change documents only. Corners: tt is 0.7 V and 25 C, ss is 0.665 V and -40 C with passives 20% high, ff is 0.735 V and 125 C with passives 20% low.

The loop rows come from the loop bench's own runs, all with the worst of 20 offset-run parts drawn on every transistor. locked, static_phase_error, reference_spur, prestep_residue, model_agreement and the common-mode drift come from its settling run, in which the oscillator and divider are a phase integrator fitted to that part's own oscillator runs and every other block is on transistors. A run of two and a half cycles first measures the first detector offset and moves the reference so that the run starts at the offset run's zero-charge offset. The reference steps by 50 ps at 100 ns and the run goes on to 650 ns, so the common-mode drift is read from 450 ns on, after the step's own common-mode tail (`doc/notes/loop-common-mode-drift-window.md`). power and the two transistor-loop rows come from ten reference cycles of the whole transistor loop started in lock. The seed bandwidth rows are the crossover of the sampled-data loop model with each working seed's measured pump gain at the trim's code, the worst part's own ring at its local gain and the loop delay of the worst part's own runs (its divider delay at the lock voltage and the settling run's reference-to-UP delay), the worst over N = 6, 8 and 10 and over three lock voltages at each N: the lowest and highest that the reach check admits and the calibrated one (`doc/notes/loop-bandwidth-local-gain.md`). N = 7 and 9 are left out of the seed rows for CPU time, and the model bench's rows cover every N on matched devices. static_phase_error is the worst of the settling run's lock point and both ends of the reach at N = 8, each end being the settling run's offset moved by what the worst part's offset run shows between dV = 0 and that end. model_agreement compares the same model, with the settling run's own delay, against that run (`doc/notes/model-sampling-lag.md`). The common-mode rows of the cm bench pulse the pump and filter as in lock at dV = 0.2 V on matched devices.

| Row (bench.figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low (vco.fmin_ghz) | at most 2.4 GHz | 1.17 GHz | 0.80 GHz | 2.07 GHz |
| range_high (vco.fmax_ghz) | at least 4.0 GHz | 6.86 GHz | 4.92 GHz | 9.64 GHz |
| band_overlap (vco.overlap_pct, every band at dV = ±0.25 V) | at least 5% | 16.5% | 19.3% | 6.8% |
| divider_count, counter_count (vco.divider_ok, count_ok) | 1 | 1, 1 | 1, 1 | 1, 1 |
| trim_code_low, trim_code_high (vco.trim_code_min, max) | 6.3 to 56.7 | 15.5 to 20.4 | 15.8 to 23.0 | 25.3 to 28.7 |
| quadrature (quad.error_deg) | at most 3 degrees | 2.86 over the 20 sign-off seeds (fails with other draws: quad_200_seeds) | 3.98 (unmet) | 4.11 (unmet) |
| quadrature_seeds (quad.seeds) | at least 20 | 20 | 20 | 20 |
| window_trip_up (detector.trip_up_ps) | 20 to 40 ps | 30.6 ps | 33.7 ps | 23.1 ps |
| window_trip_down (detector.trip_down_ps) | 20 to 40 ps | 28.9 ps | 31.3 ps | 23.1 ps |
| startup_bias, startup_ring (startup.bias_started, ring_started) | 1 | 1, 1 | 1, 1 | 1, 1 |
| common_mode_settled (cm.settled_error_mv) | within 10 mV | -7.8 mV | -9.0 mV | +2.4 mV |
| common_mode_recovery_high, low (cm.recovery_high_ns, low), from the lines' mean started 50 mV above or below vcm to within 5 mV of its settled level | at most 1000 ns | 91, 79 ns | 146, 124 ns | 49, 46 ns |
| offset_seeds (loop.seeds_failing) | 0 | 0 | 0 | 0 |
| common_mode_loop_cost (loop.cm_loop_cost_ps) | within 1 ps | +0.01 ps | +0.02 ps | +0.00 ps |
| lock_typical, lock (loop.locked) | 1 | 1 (seed 20) | 1 (seed 20) | 1 (seed 20) |
| static_phase_error (loop.phase_error_ps), worst of the lock point and both reach ends | at most 15 ps | 12.75 ps | 15.12 ps (unmet) | 14.98 ps |
| reference_spur (loop.spur_dbc) | at most -35 dBc | -85.8 dBc | -92.3 dBc | -63.6 dBc |
| model_agreement (loop.model_error_pct) | at most 20% | 5.5% | 2.8% | 7.9% |
| prestep_residue (loop.prestep_residue_ps) | at most 1 ps | 0.06 ps | 0.02 ps | 0.20 ps |
| loop_common_mode_drift (loop.cm_drift_mv_per_us) | within 0.5 mV/µs | -0.02 | -0.03 | +0.15 |
| transistor_loop_count (loop.transistor_count_ok) | 1 | 1 | 1 | 1 |
| transistor_loop_correction (loop.transistor_correction_ok) | 1 | 0 (unmet) | 0 (unmet) | 1 |
| power (loop.power_mw) | at most 20 mW at tt | 3.22 mW | 2.47 mW | 3.97 mW |
| seed_bandwidth_low, seed_bandwidth_high (loop.seed_bw_min_mhz, max) | 7 to 14 MHz | 5.23 to 26.78 (unmet) | 4.10 to 18.20 (unmet) | 8.38 to 50.82 (high unmet) |
| seed_phase_margin (loop.seed_pm_min_deg) | at least 50 degrees | 56.8 | 58.0 | 49.7 (unmet) |

Every one of the 20 offset-run parts works at every corner, and the worst (seed 20, +11.0, +12.7 and +10.9 ps of zero-charge offset at tt, ss and ff) locks at every corner (`doc/notes/pfd-reset-through-latch.md`, `doc/notes/loop-worst-seed.md`). The worst part's offset run is run again with the pump's common-mode loop matched, and the loop's own offsets move it by the common_mode_loop_cost figures above. Since the pump's sources, sinks and followers became degenerated units (`doc/notes/pump-mismatch-offset.md`), the worst part's lines settle 23.3, 26.3 and 22.3 mV from vcm in the settling run, against 2.3 to 2.5 mV before, and the static phase error at ss is 14.20 ps at the lock point. The cause has not been isolated, and it is listed in `signoff/pending` (loop_common_mode_offset). The transistor run now drifts off its preset at tt and ss (`doc/notes/loop-transistor-run-bias-start.md`). The quad bench prints the mean and sigma of each spacing (sigmas 1.1 to 1.8 degrees) and the share of each device group. Over five seeds, the ring's tails and switching pairs carried most of the variance before they were split, and every group now carries 0.3 to 0.6 degrees sigma (`doc/notes/quad-mismatch-run.md`). The matched part is within 0.15 degrees at every corner. The start-up bench also prints the spread of the bias currents over 20 seeds.

CPU and wall time of every bench and fault run, the planned additions and the cuts that pay for them are in `doc/cpu-ledger.md`. The benches and fault runs of this run printed 273 CPU minutes, and the whole `.ci/run` took 50 minutes 1 second wall on this 8-core machine. A second run of the same work (commit 3874f16) printed 299.8 CPU minutes and took 56 minutes 19 seconds, with the same figures, so the 300 CPU minutes hold only within the run-to-run spread. The vco bench is over its 600 CPU s at every corner (651, 835 and 741 s), the model bench now too (577, 629 and 724 s) with its survey of each band over the reach, and the loop bench over its 1800 at ff (1794, 1603 and 2125 s).

The same run's faults check took 1254 s and caught all four faults. The window delay's gate capacitor drawn with 8 fins instead of 24 pulls window_trip_down to 8.4 to 17.2 ps (detector bench, 470 CPU s for the three corners), the lock-count fault fails 523 of the 548 logic cases (62 s), the pump code-leg fault pulls phase_margin to 0.5 to 45.4 degrees (model bench, 1848 CPU s; bandwidth_low now fails without it, so phase_margin judges it), and the ckcnt period written in ns pulls flow.setup_slack_ns to -0.327 ns (flow bench, 814 CPU s).

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

![Tuning curves at the three corners](doc/plots/tuning.png)

![Lock transient at ff](doc/plots/lock_ff.png)

Both plots are made by `make plots` (`python3 -m bafra.plots`) from the run folders of the same sign-off run, the lock transient from the settling run at ff, with the lines' mean less vcm in its middle panel.

## Model, synthesis and logic

The model rows come from the model bench (`benches/model.py`), which measures the blocks on matched devices at its corner: the band that the logic's search picks for each N, the oscillator gain between the two forced settings, the pump current at each trimmed code, the divider and detector delays, the ring's device and bias-line noise from .noise and its impulse sensitivity from charge kicks in one transient. It applies the RTL's trim rule and evaluates the loop model (`bafra/model`) at the ring's local gain at three lock voltages of every N, the lowest and highest that the reach check admits and the calibrated one, from the band's tuning measured at dV = -0.2, -0.1, 0, +0.1 and +0.2 V and at each of those voltages (`doc/notes/loop-bandwidth-local-gain.md`). The loop model is a sampled-data loop in which each edge's offset puts its charge on the filter one measured loop delay later. Bandwidth, margin, the noise transfers and the loop bench's step comparison all come from that one model (`doc/notes/model-sampling-lag.md`). For the lock time it runs the RTL's own sequence around the measured bands and pump gain, the window trip points and delay from a sweep in its detector runs, the forced and preset settling from the filter testbench and the bias settling from a restart run, with the static offset at the specification's 15 ps of either sign (`doc/notes/model-lock-inputs.md`). It reads nothing from the logic bench's parameter sets. The jitter is an estimate, not a measured random jitter. Figures below are from the same sign-off run as the table above.

| Row (bench.figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_low, bandwidth_high (model.bw_min_mhz, max), over N and the admitted reach | 7 to 14 MHz | 6.34 to 19.06 (unmet) | 6.41 to 14.06 (unmet) | 8.33 to 16.20 (high unmet) |
| phase_margin (model.pm_min_deg) | at least 50 degrees | 62.6 | 62.4 | 62.5 |
| jitter (model.jitter_ps, estimate) | at most 4 ps | 2.82 | 2.99 | 2.42 |
| jitter_stretch | at most 3 ps (stretch) | 2.82 | 2.99 | 2.42 |
| lock_time (model.lock_us) | at most 3 us | 2.60 | 2.70 | 2.52 |
| synthesis_bandwidth, synthesis_margin (synthesis) | at most 3% | 0.0%, 0.0% | | |
| published_bandwidth, published_margin (synthesis) | 10%, 2 degrees | 4.92%, 0.81 degrees | | |
| logic_bench, logic_unreachable, logic_reset (logic) | 0, 1, 0 | 0 of 548 cases failed, 1, 0 | | |
| flow_routing, flow_setup, flow_hold (flow) | 0, at least 0, at least 0 | 0, +0.044 ns, +0.022 ns | | |

The ring's two tail bias lines carry the bias cell's noise, and the bias block's noise on ibring, into all four cells and set most of the ring's phase noise. The ring-bias noise deck runs the bias block on the ring bias cell, and .noise of both lines and of their difference gives their cross-spectrum, so the ring's L weights both lines together at every point of the cycle. The lines act on the ring with opposite signs and partly cancel. The ring bias cell runs at four times its first current and 10 pF on ibring filters the bias block's noise, which takes the jitter from 3.60, 3.97 and 3.78 ps to the figures above (`doc/notes/ring-bias-line-noise.md`). model_error_pct in the loop bench compares the worst part's own model (its pump current at the trim code, its fitted gain and the settling run's loop delay) with its settling run, read 550 ns after the step from an end that has settled by the comparison's own rule (`doc/notes/loop-settling-length.md`). A ratio whose divider delay the model bench could not measure gets no bandwidth or margin, and the pump run falls back to a supply ramp where its operating point is not found (`doc/notes/bench-unmeasured-figures.md`).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

![Bandwidth and margin over N](doc/plots/bandwidth.png)

Both are model estimates from the model bench's run folders of the same sign-off run (`make plots`).

## Logic

The calibration and lock logic is SystemVerilog in `rtl/`, one module a file, on the 400 MHz reference clock. The reset (`rst_n`, active low) is asserted at once and released on the clock two cycles later. After reset the logic releases `pd`, waits 40 cycles for the bias, and calibrates with the detector held (`hold`) and the filter preset or forced. It then releases both and watches for lock. An accepted write of N or of the band register restarts the sequence from the bias wait at the write's own clock edge, where `hold` rises and `locked` falls together. The divider takes the new N one cycle later, so nd and band never change while the detector runs (`doc/notes/logic-n-rewrite.md`).

| State | Code | Controls | Cycles |
|---|---|---|---|
| bias | 0 | preset, hold | 40 |
| search | 1 | preset, hold | 3 steps of 8 + 16, 2 steps of 8 + 32 |
| neighbour | 2 | preset, hold | 8 + 32 |
| force_high, force_low | 3, 4 | forcep or forcen, hold | 64 + 256 each, the target's side last |
| check | 5 | the last force, hold | 1 |
| trim | 6 | the last force or preset, hold | 19 |
| acquire | 7 | lock detection | until locked, at most 1024 |
| locked | 8 | locked | |
| fail | 9 | preset, hold, cal_fail | until a write of N or of the band, or a reset |

- The band search counts ckcnt (fvco/4) over M cycles against N·M/4 and keeps a bit while its band counts below the target. It then counts the other band of the bracketing pair. ckcnt drives a free-running gray-coded counter of three 4-bit stages with registered carries, which the reference domain samples through two flops.
- Of the pair, the band that leaves the target more room is forced. A band's room is the smaller of its count at dV = 0 times (1 + 93/1024)(1 - 15/1024) less the target and the target less its count times (1 - 50/1024)(1 + 15/1024). The ring's dV = 0 lies at 17 to 43% of a band's span, so the nearer band often has less room (`doc/notes/logic-band-room.md`).
- The gain is the count at +0.2 V less the count at -0.2 V, each over 256 cycles after 64 cycles of settling (`doc/notes/logic-force-settling.md`). The window on the target's side comes last, and the loop starts from that forced setting where the target count lies nearer its count than the dV = 0 count.
- The ring moves little below -0.2 V and only a few percent above +0.2 V, so the forced counts bound the reach the loop may use, and the overlap inside that reach is smaller than the band_overlap figure. The target must lie below the +0.2 V count less 15/1024 and above the -0.2 V count plus a sixteenth of the forced span, plus 15/1024. 15/1024 is the most drift reserve that ff bands 0 and 1 can spare, and it covers 12 to 30 C of the ring's measured drift (`doc/notes/logic-drift-reserve.md`, `doc/ring-drift.md`). Otherwise calibration ends in `fail` with that band held.
- The pump code is round(6912·N / (25·difference)), rounded half up and clamped to 1 to 63. It is the rule of `bafra/trim.py` (`counted_code`), 30·(N/8)·(G_nominal/G) with both gains in counts over the same window.
- The window flag is sampled on the falling edge, more than 1 ns away from its changes 86 to 173 ps after each rising edge (model bench's detector runs at ff and ss, schematic). Lock needs 32 consecutive clear cycles and no slip, and is lost after 4 flagged cycles in 8 or a slip. A slip is a step in the difference between a reference count and the fb count, both sampled on the falling edge.
- A slip after lock, or 1024 cycles of acquisition without lock, starts calibration again and sets STATUS bit 7. After three calibrations in a row without lock the sequence ends in `fail` (`doc/notes/logic-recalibration.md`).

### Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 400 MHz reference |
| rst_n | in | 1 | reset, active low |
| ckcnt | in | 1 | fvco/4 from the divider, asynchronous, up to 2.41 GHz (ff, band 31 at dV = +0.25 V) |
| fb | in | 1 | divider output, asynchronous, up to 1.61 GHz |
| window | in | 1 | detector window flag |
| address | in | 3 | register address |
| write_data | in | 16 | register write data |
| write_enable | in | 1 | writes on the rising clock edge |
| read_data | out | 16 | the addressed register, combinational |
| band | out | 5 | ring band |
| icp | out | 6 | pump code, ibcp/16 a step (0.625 µA at tt) |
| nd | out | 4 | divider code, N in binary with nd[0] the least significant bit |
| preset | out | 1 | holds ΔV at 0 |
| forcep, forcen | out | 1 each | force ΔV to +0.2 V or -0.2 V |
| hold | out | 1 | holds the detector in reset, so the pump idles and the window flag clears |
| pd | out | 1 | bias power-down, high in reset |
| locked | out | 1 | lock detected |
| cal_fail | out | 1 | calibration found no band that reaches the target with the drift reserve, or three calibrations in a row ended without lock |

### Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | DIVIDE | read, write | [3:0] N, reset value 8. A write of a value outside 6 to 10 is refused, N keeps its value and n_refused is set until the next accepted write. An accepted write restarts calibration. |
| 1 | BAND | read, write | [4:0] band override, [7] enable. A write restarts calibration. With the override enabled the band takes the written value in the bias wait, the search is skipped and a band without room ends in `fail`. |
| 2 | PUMP | read, write | [5:0] pump code override, [7] enable. icp follows at once. |
| 3 | STATUS | read | [3:0] state, [4] locked, [5] cal_fail, [6] n_refused, [7] recalibrated (set when a slip or the acquisition limit started calibration again, cleared by a write of N or of the band), [8] pump code clamped at 1 or 63 by the last trim |
| 4 | RESULT | read | [4:0] band, [13:8] pump code, as driven |
| 5 | COUNT_HIGH | read | [11:0] ckcnt count over 256 cycles at +0.2 V |
| 6 | COUNT_LOW | read | [11:0] ckcnt count over 256 cycles at -0.2 V |

The register port ignores writes in the two cycles after reset is released.

### Logic bench

`benches/logic.py` (`make logic`) runs the reset test and then every cocotb case in one Icarus run. The harness (`benches/rtl/harness.sv`) drives the reference, and cocotb steps a behavioural analog side (`bafra/logic.py`) once a reference period. The ring's frequency follows each corner's measured band shape in 0.05 V steps between each band's measured ends, and its ends can drift. The filter is R and C with the pump's average current, and the preset and forced lines settle with one time constant. The detector's phase error wraps at one period either way, and the window flag is set beyond its trip points. ckcnt is a real clock of fvco/4 made in the harness, its period updated every reference cycle, so the counter counts asynchronous edges with their own quantisation. fb edges are placed from the model's phase, and a phase step is spread over one reference period, so a step of more than half a period slips as a real one would. The C2 pole and noise are not modelled.

| Cases | Count | Pass condition |
|---|---|---|
| every N, 6 to 10, with each set | 20 | lock within 3 µs of reset release and held for 100 cycles, \|ΔV\| at most 0.2 V, registers that agree with the outputs, icp equal to the counted-code rule and within 6% of the code from the model's own gain, STATUS bits 7 and 8 as expected |
| band-step sweep | 430 | as above, with the ring scaled in 0.25% steps across one band step about the target, at every N with each set |
| band step needed | 3 | the sweep points where the band with the nearer count fails the reach check (ss at N = 9 and 10, with 194 ns force settling, and stack at N = 10): lock on the band with room within 3 µs |
| reach edge | 12 | at the top of band 31 (N = 10) and the bottom of band 0 (N = 6) with the tt, ss and ff sets, the target 0.1% beyond one count of the forced window inside or outside the reach with its reserve: lock inside, cal_fail with the band held outside |
| target 0.05% beyond reach | 16 | above band 31's reach and below band 0's, at N = 6 and 10: no lock in 6 µs, cal_fail, the nearest band held |
| drift within the reserve | 16 | each set moved to -40 or 125 C by the measured band-end drift, calibrated at its worst sweep point, then drifted toward the other extreme until the worse end has moved by the reserve: lock holds, ΔV off the rail |
| drift over the range | 16 | the same, drifted the whole way: locked at the end, after a new calibration where one ran, with STATUS bit 7 set exactly then |
| railed after lock | 8 | the ring drifts until the rail leaves it 0.05% fast or slow: lock lost, calibration again at the first slip or at the acquisition limit, whichever comes first, lock on another band within 3 µs with STATUS bit 7 set |
| N rewritten in lock | 10 | at every N with the tt and ss sets: locked low and hold high at the write's edge, nd unchanged at that edge, lock at the new N within 3 µs |
| band override during calibration | 2 | written in the search (tt) and in the gain windows (ss): calibration restarts on the written band and locks |
| window never clear | 1 | exactly three acquisitions of 1024 cycles, then cal_fail with STATUS bit 7 |
| pump code clamped | 1 | bands narrowed until the trim needs 64.5: lock with icp 63 and STATUS bit 8 |
| reset mid-calibration | 2 | reset in the band search (tt) and in the gain measurement (ss): reset values, then lock |
| loss and relock | 2 | a 1 ns phase step in lock: lock lost within 12 cycles and back within 1 µs without a calibration |
| slip in lock | 2 | three 1.5 ns phase steps in lock at tt (N = 8) and ss (N = 10), late and early in turn: lock falls and calibration starts at one edge 3 cycles after the fb count steps, lock again within 3 µs with STATUS bit 7, and no cal_fail after the third |
| loss by the window flag | 2 | the flag forced in lock at tt and ss: lock held with 3 flagged cycles in every 8, lost 3 cycles after a fourth within 8, and regained without a calibration |
| forced start | 2 | the target 0.55% and one count inside the top of band 31's reach at ss, N = 6 and 10: lock on band 31 within 2.65 µs, which the start from the preset misses |
| N out of range | 1 | 5, 11, 0, 15 and 0x107 refused and flagged, then N = 7 accepted, calibrated and locked |
| overrides | 2 | band and pump overrides at the nearest band: no search, band and icp held, lock; at 5 bands above it: cal_fail with the band held |

Every case also checks, on every cycle, that hold is high whenever preset or a force is, that forcep and forcen are never high together, that lock is never declared while the detector is held, that nd and band change only while hold is high in that cycle and the one before, that no output is unknown after reset, and that lock rises only after the model left the window clear for the 32 cycles that reached the lock rule.

The parameter sets are in `tests/cases/`, each with the source of every figure beside it.

| Set | Bands | Window trips | Window delay | Pump gain | Offset | Force settling |
|---|---|---|---|---|---|---|
| tt | vco bench at tt, sign-off run of commit b1e4fd9 | 30.6 and 28.9 ps, detector bench on the work tree of 2026-12-22 | 102 ps | 0.76 | +8 ps | 132 ns |
| ss | vco bench at ss, the same run | 33.7 and 31.3 ps | 173 ps | 0.51 | -15 ps | 194 ns |
| ff | vco bench at ff, the same run | 23.1 and 23.1 ps | 86 ps | 1.54 | +15 ps | 84 ns |
| stack | tt, bowed so the gain at ΔV = 0 is 10% above the end-to-end gain | 40 and 20 ps, the window rows' limits | 173 ps | 1.28 | +15 ps | 194 ns |

The pump gain of the corner sets is the extreme seed bandwidth of the offset run against 9.9 MHz, and 1.28 is the top of the bandwidth stack. The window delays are those the model bench's detector runs measure, the stack set taking the slowest. The force settling is the slowest figure of the filter testbench to 2 mV. Every set lets the bias settle for 60 ns. The band shapes and the drift of the band ends between -40 and 125 C come from the ring shape and ring drift testbenches on the bias block at the corner's lowest and highest bands (`doc/ring-drift.md`); the stack set takes tt's.

Figures from the logic bench of the sign-off run of commit 2ff7fc2. Lock times are from reset release.

| Figure | Value |
|---|---|
| failures | 0 |
| unreachable_caught | 1 |
| unknown_outputs | 0 |
| cases | 548 |
| drift_cases, drift_held | 16, 11 |
| lock_us_max | 2.97 µs (edge_bottom_inside_ss_n6) |
| locked_dv_max | 0.176 V |
| cpu_s | 96 s |

The planted logic fault `tests/faults/logic_lock_count.patch` declares lock after 3 clear cycles. `bafra.logic.lock_time(parameters, n)` runs one case of the RTL's own sequence and returns the time from reset release to lock, for the model bench's lock_us. The RTL synthesises with `yosys -p "read_verilog -sv rtl/*.sv; synth -top bafra_logic"` with no latch and no warning, and `verilator --lint-only -Wall` finds nothing. The unit tests run both.

### Flow

`benches/flow.py` (`make flow`) takes the RTL through the stock OpenROAD-flow-scripts flow on ASAP7 (`flow/config.mk`, `flow/constraint.sdc`), then times the routed design at the slow libraries alone and at the fast libraries alone, each with the 5% derate and the routed parasitics (`flow/timing.tcl`). The constraints state the reference at 400 MHz, ckcnt at 400 ps (the ring's fastest, 415 ps at ff, with 4% in hand), fb at 600 ps, the gray-coded crossings bounded to one source period, and the window flag 82 to 166 ps after the reference edge. The run time and the constraints' choices are in `doc/notes/flow-run-time.md` and `doc/notes/flow-crossing-constraints.md`.

Figures from the flow bench of the sign-off run of commit 2ff7fc2 (routed layout):

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | +0.044 (slow libraries; +0.227 at the fast ones) |
| hold_slack_ns | +0.022 (fast libraries; +0.050 at the slow ones) |
| cells | 5138 |
| utilisation_pct | 49.6 |
| cpu_s, wall_s | 862, 518 |

The worst setup path is in the ckcnt counter's 4-bit stages at 400 ps.

![Routed logic](doc/plots/logic_layout.png)

The picture is drawn by `python3 -m bafra.flow picture` from the flow's GDS (`make flow`). The planted layout fault `tests/faults/flow_ckcnt_period_ns.patch` writes the ckcnt period in ns, as a kit whose SDC counts in ns would take it, and moves setup_slack_ns to -0.33 ns (`doc/notes/flow-layout-fault.md`).

## Running it

Every command installs what it needs (Python packages from `requirements.txt`) and builds every netlist from the schematics first.

| Command | What it does |
|---|---|
| `make main` | The loop bench at the typical corner (`signoff sim signoff/bafra.toml loop --corner tt`), showing each step of the bench and every 50 ns of the settling run as it goes, its rows, and the lock plot of its settling run, `doc/plots/lock_tt.png`. It takes about 12 minutes on an idle 8-core machine (11 minutes 43 seconds in a fresh clone of commit d363489 with an empty HOME, and 19 minutes for commit bf4488b with three other loop benches running beside it). It fails only when the bench stops before its settling run; a missed row is printed and left to `make test`. |
| `make test` | The unit tests, then `signoff run signoff/bafra.toml` whole; prints `signoff/pending` and fails on a failed sign-off |
| `make plots` | The tuning curves of the three corners, the lock transient at ff, the phase noise by source at tt and the bandwidth and margin over N at the three corners, from the run folders of the last `make test` |
| `make dev BENCH=NAME CORNER=NAME` | One block testbench of `benches/dev` at a corner of the limits file or a crossing (`doc/crossings.md`) |
| `make -j4 crossings` | Each block's shortest testbench, the start-up bench and the vco bench at every crossing, with a summary in `build/crossings/summary.md` |
| `make quad-seeds` | The quad bench over 200 seeds at tt, outside CI |
| `make logic` | The logic bench, its cocotb cases and the reset test in Icarus |
| `make flow` | The logic through the stock OpenROAD flow on ASAP7 in `build/flow`, its timing at the slow and fast libraries, and the layout picture `doc/plots/logic_layout.png` |

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI, xschem, and the ASAP7 kit under `$PDK_ROOT`.
- Icarus Verilog, Verilator and Yosys, for the logic (cocotb comes from `requirements.txt`).
- OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD, Yosys and KLayout), for the logic's flow.
- Python 3.11 with pip.

## Layout

| Path | Contents |
|---|---|
| `schematic/` | xschem leaf cells, with the reason for each size beside the device |
| `netlist/` | SPICE netlists above the leaf cells: ring, detector, divider, oscillator and top |
| `rtl/` | The calibration and lock logic in SystemVerilog |
| `flow/` | The logic's OpenROAD flow configuration, constraints, timing script and layout picture script |
| `benches/` | The sign-off command benches (`vco.py`, `quad.py`, `detector.py`, `startup.py`, `cm.py`, `loop.py`, `model.py`, `synthesis.py`, `logic.py`, `flow.py`); `benches/dev/` holds block testbenches and the behavioural stand-ins used to close the loop first, and `benches/rtl/` the logic's harness and reset test |
| `bafra/` | Deck writing, seeded mismatch, the offset run, the common-mode runs, oscillator runs, the behavioural oscillator of the loop's settling run, waveform measurements, the phase-domain model package (`bafra/model`) and its plots, the pump trim, the logic bench's analog side and cases, and plots |
| `tests/` | Unit tests of the measurement code; `tests/cases/` holds the logic bench's parameter sets and `tests/faults/` the planted circuit, logic and layout faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings, bring-up record and design notes |
