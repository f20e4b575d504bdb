Design review findings
======================

The plan was reviewed before any circuit was drawn, by reading and arithmetic only. Each finding below names the case that fails, the row it would break, what the design does about it and the run that covers it. Rows marked *pending* stand in ``signoff/pending`` until the part that tests them exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A binary band search ends up to one band step below the target while a band reaches only about 9% either side, so at N = 8 the loop can need 0.264 V and rail.
     - blocks lock, lock_time, logic_bench
     - The search also counts the next band up and keeps the nearer one, and reachability is decided from the two forced counts extrapolated to 0.25 V. The loop bench's own preset search does the same.
     - Logic bench sweep across one band step in 0.25% steps at every N with each parameter set, every point locking with \|ΔV\| at most 0.2 V; model bench ``lock_us`` from the RTL's own sequence around each corner's measured bands, 2.54, 2.66 and 2.51 us at tt, ss and ff (development runs of commit 04238a6).
   * - R2
     - A lock rule built on cycle slips alone reads a railed loop that slips once in 250 cycles as locked most of the time.
     - blocks logic_bench, lock_time
     - The detector raises a window flag when UP and DN differ for over 25 ps, held in a sampler until the next comparison. Lock needs 32 clear cycles and no slip.
     - Detector bench ``benches/dev/pfd_tb.sp`` (run at tt); logic bench cases 0.05% beyond reach at both ends of the range, and loops railed 0.05% short after lock (``doc/notes/logic-railed-loop-lock.md``).
   * - R3
     - The first quadrature budget failed its own row in 71% of 20-seed sets.
     - blocks quadrature
     - Budget of 0.3 degrees systematic and 0.7 degrees sigma, and buffer inputs that do not turn their own offset into edge shift.
     - quad bench with 20 seeds (*pending*, bench not built).
   * - R4
     - A ring stage loaded 5% more than the others moves a spacing by about 1.1 degrees.
     - risks quadrature
     - Every stage carries the same load. Stages 1 and 3 drive the quadrature buffers and stage 1 the divider's tap buffer, and the other inputs are a series R and C of the buffers' measured input load (``doc/notes/quad-mismatch-run.md``).
     - vco bench carries the taps and divider, and checks the divider at the top of band 31, where it still miscounts (*pending*); quad bench at zero mismatch (*pending*).
   * - R5
     - Bands made by cross-coupled current put band 0 near latching.
     - blocks band_overlap, range_low
     - Each band unit adds tail current with a matching load leg, gmx R stays at 0.5 or below, and the ring's current comes from a constant-gm reference.
     - vco bench at three corners, printing each band's span and whether it oscillates at both ends. Every band oscillates at both ends at tt and ss. The overlap is 6.6% at tt but 3.5% at ss (bands 30 and 31), so band_overlap is *pending*, and the bench does not yet run at ff.
   * - R6
     - The ring's steering pair, with its input at 0.33 V at ss, runs out of headroom at -40 C.
     - risks band_overlap
     - The pair's flavour is chosen for VGS of at most 0.2 V at ss and -40 C.
     - DC sweep ``benches/dev/ring_steer_cold.sp`` at the slow-and-cold crossing (ss models, 0.665 V, -40 C, passives 20% high, band 16), run once outside CI. The shared PMOS steering pair needs VSG of 0.136 to 0.185 V and keeps at least 37 mV of VDS - VDSsat over the sweep. Its two tails leave saturation at the ends (-73 mV at dV = -0.25 V, -52 mV at +0.25 V), yet the cell currents still move monotonically and the band spans 2.376 to 3.024 GHz (-12% and +12%).
   * - R7
     - The first filter crossed at 12.1 MHz with 49.6 degrees at ss once the sampling delay was counted.
     - blocks phase_margin
     - Filter refitted to 24 kOhm, 3.25 pF and 0.13 pF differential, built as two halves of 12 kOhm, 6.5 pF and 0.26 pF.
     - Filter cell values; model bench ``pm_min_deg`` with the sampling delay and the measured divider and detector delays: 62.9, 62.6 and 61.1 degrees at tt, ss and ff (development runs of commit 04238a6).
   * - R8
     - The bandwidth stack left out the RC spread and used the approximate crossover.
     - risks bandwidth_high, bandwidth_low
     - Trim from the exact crossover, 256-cycle gain windows and a 6-bit pump code of 0.625 uA steps.
     - Pump cell code steps; trim unit test; model bench ``bw_min_mhz`` and ``bw_max_mhz`` over N = 6 to 10 after the RTL's trim rule with the measured pump current: 9.86 to 10.23, 9.05 to 9.35 and 11.20 to 11.46 MHz at tt, ss and ff (development runs of commit 04238a6).
   * - R9
     - The model agreement figure, as first planned, passes or fails for the wrong reason.
     - blocks model_agreement
     - The loop settles 200 ns from .ic states, then the bench's reference is delayed by 50 ps at an edge and the run goes on for 300 ns. The bench prints the measured step.
     - loop bench ``step_ps`` (50.0 ps at every corner) and ``model_error_pct``, the worst part's own model (its pump current at the trim code and its fitted gain at the lock voltage) against the settling run, each trace less its settled mean over the response to 5% settling. Unit tests (``tests/test_model_response.py``, ``tests/test_loop_model.py``): twice and half the loop gain fail, 1.1 times passes, both orders agree, a trace still moving at its end gives no figure.
   * - R10
     - wire2x as first planned reran the loop for power.
     - risks the 30-minute CI aim
     - wire2x takes power from ten cycles started in lock, and every bench prints its CPU time (``cpu_s``).
     - CI log of ``cpu_s`` for every bench and corner.

Second review
-------------

A second reading of the plan raised four more cases. Each was checked against the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band is chosen once at power-up, so later temperature and supply drift must fit in what is left of the 0.25 V range. The ring's drift bench (``benches/dev/ring_drift.sp``, tt models, band 12, dV fixed) moves +1.18% from 25 to 125 C and -0.65% at 0.665 V, while 0.05 V of control covers about 1.8%. The case holds for a loop that locks near 0.2 V.
     - risks lock over temperature
     - The logic extrapolates the forced counts to 0.25 V and keeps 16/1024 of reserve at the low end and 10/1024 at the high end, the drift and one count. A band without it is stepped once toward the target, and calibration fails if the next one lacks it too.
     - Logic bench drift cases, +1.18% then -0.65% after lock at the sweep point with the least room, with each parameter set; the model bench's lock time uses the same reserve.
   * - S2
     - The loop bench runs matched devices, so the pump and detector mismatch that dominates the static phase error is never drawn.
     - risks static_phase_error
     - The loop bench runs the offset run of 20 fixed seeds on the receivers, detector, pump and bias, and then the whole loop with the worst seed's offsets on every device, so its static phase error is that part's (``doc/notes/loop-worst-seed.md``).
     - loop bench ``phase_error_ps`` and ``seeds_failing`` at every corner.
   * - S3
     - During preset and force the detector keeps pumping, which pulls the forced lines by about 40 mV and skews the gain measurement.
     - risks bandwidth_high
     - Fixed in the detector: a ``hold`` input holds both flip-flops in reset, so the pump is idle and the window flag is cleared. The sequencer holds it from reset through preset and force and releases it with preset when acquisition starts.
     - Detector bench ``benches/dev/pfd_tb.sp`` with hold high; the logic bench checks hold on every cycle of every case.
   * - S4
     - The window flag had no defined hold time, so the logic could sample a short pulse as zero and miss loss of lock.
     - blocks logic_bench
     - Fixed in the detector: a sampler, clocked when both detector flip-flops are set, reads whether the first edge led by more than about 25 ps. ``window`` is a static level that changes once per comparison, 5 to 70 ps after the reference edge near lock, and holds until the next. The logic samples it on the falling reference edge, 1.25 ns from either change.
     - Detector bench ``benches/dev/pfd_tb.sp``, read in the middle of the next cycle: trip points +24.4 and -23.1 ps at tt, +30.6 and -28.1 ps at ss, +14.4 and -13.1 ps at ff. The spread over corners is wider than wanted. The logic bench places the change 5, 40 and 70 ps after the edge in its parameter sets.

Review of the first loop
------------------------

The first loop was read as built, with its logs. Each case below names the run that now covers it. Figures are from the schematic and from the sign-off run quoted in the README unless a note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No oscillator or loop run at -40 C got past its first time point ("timestep too small", named at xbias.vgn).
     - blocks every row at ss
     - The bias core was not the cause. In a failed run every node reads NaN and the node named is only the first of the deck. Newton's iteration fails at -40 C, started by the partial divider .ic, and the BSIM-CMG devices have no step limiting (``doc/notes/bias-cold-operating-point.md``). The oscillator runs now set every held divider node, which converges at ss on matched devices (vco and quad benches). The detector bench starts from a supply ramp with ``uic``, and the offset run and the oscillator runs fall back to one where the operating point fails (``doc/notes/vco-ramp-start.md``). The loop decks hold the detector for the first 0.1 ns, because an operating point with both CML flops balanced stopped the ff loop run at 0.1 ns (``doc/notes/loop-settling-split.md``). The start-up bench's stop at tt came from an unloaded fb edge, and its outputs now carry their wire and receiver loads (``doc/notes/startup-ring-run-fb-edge.md``).
     - ``startup`` bench at every corner (a supply ramp from 0 V with pd low, ``bias_started`` and ``ring_started``); vco, quad, detector and loop benches at ss; the crossings run.
   * - L2
     - The oscillator gain fell with the band, so the pump trim ran out of range at ss.
     - blocks bandwidth_low, band_overlap
     - The steered current now scales with the band units, with a fixed switching leg (``doc/notes/ring-steering-scale.md``). Spans still fall about twofold from band 0 to band 31.
     - vco bench prints each band's gain and the trim code range over N = 6 to 10, held to 6.3 to 56.7 by the project rows ``trim_code_low`` and ``trim_code_high``.
   * - L3
     - The quadrature buffer turned one device's 15 mV into up to 1.8 ps of edge shift.
     - blocks quadrature
     - The buffer is an AC-coupled self-biased inverter of 16 unit devices a side, joined by a cross-coupled pair of four units and followed by an output stage of twelve one-fin units a type (``doc/notes/quadbuf-differential-converter.md``). The ring cell's tails and switching pairs are unit instances (M11). The row is met at tt and still missed at ss and ff (``doc/notes/quad-mismatch-run.md``).
     - quad bench, 20 fixed seeds at every corner; *pending*.
   * - L4
     - The pump's weak-inversion sources and sinks turned 15 mV into about 45% of their current, and the window flag tripped at 14 ps at one corner.
     - blocks static_phase_error, risks lock
     - Sources, sinks, the code reference and the code legs are built from degenerated units, which brings the pump-only offset to 5.9 ps sigma and 15.9 ps worst over 20 seeds at tt and Icp to 12% sigma (``doc/notes/pump-mismatch-offset.md``). The window's busy node charges through a resistor onto a gate, so its trip follows rscale and device speed only (``doc/notes/pfd-window-tracking.md``, ``doc/notes/pfd-window-busy-gate.md``). The detector flops have resistor loads alone, and the replica loop sets their unit tails for a 0.3 V swing. The master clear acts before the slave clear and a PMOS lifts the other master half during the reset, so the reset passes through the latch and cannot rest half way. The receivers and the reset decode take the same replica-set bias as unit devices (``doc/notes/pfd-latch-mismatch.md``, ``doc/notes/pfd-reset-through-latch.md``). With every device drawn, all 20 offset-run seeds work at tt, ss and ff, and the worst part (seed 4) locks at every corner with 9.3, 14.6 and 7.5 ps of static phase error (``doc/notes/loop-worst-seed.md``). The rising trip point spread more than the window allows from ff to ss until the busy gate became a PMOS on VDD (M10).
     - detector bench, trip points at every corner as the project rows ``window_trip_up`` and ``window_trip_down``; offset run of 20 seeds inside the loop bench, with ``offset_seeds`` as a project row.
   * - L5
     - fb dipped at every clock edge inside its high phase.
     - blocks lock
     - fb leaves the divider from a static master-slave flip-flop on the falling clock edge (``doc/notes/divider-fb-glitch.md``).
     - vco bench counts fb and ckcnt at 0.2, 0.5 and 0.8 of VDD at both ends of every band, as the project rows ``divider_count`` and ``counter_count``. Both hold at every corner and crossing. The short interval at ff came from a ring start that put the divider clock high against the divider's start state (``doc/notes/divider-start-clock.md``).
   * - L6
     - The vco and loop benches took 18 to 34 CPU minutes a corner.
     - risks every landing
     - Oscillator runs scale their window and step to the band's period and stop once fb's second edge is due, and the vco and quad benches feed the ring from sources at the bias block's own current. The loop bench runs a settling run with a behavioural oscillator and ten transistor cycles (``doc/notes/loop-settling-split.md``). Steps longer than 5 ps stop ngspice on "timestep too small", so low bands still cost up to 167 steps a period, and the vco bench stays over its budget (``doc/notes/divider-oscillator-runs.md``).
     - every bench prints ``cpu_s``, listed in the README.
   * - L7
     - The block testbenches held absolute paths and hand-edited corners.
     - risks the crossings run
     - ``make dev BENCH=NAME CORNER=NAME`` writes the header and relative includes, and ``make crossings`` runs every block at the crossings (``doc/crossings.md``).
     - the crossings run, recorded in ``doc/crossings.md``.
   * - L8
     - With temperature inversion the fastest point of the range lies at ff and 125 C, where band 0 missed 2.4 GHz by 0.8%.
     - blocks range_low
     - Band 0 moved down with the steering change, and the corners now put ss at -40 C and ff at 125 C.
     - vco bench at the new corners and at the crossings.
   * - L9
     - The reference step was read on top of the start-up tail.
     - blocks model_agreement
     - The loop starts with its reference edges placed where this part's feedback will sit, from a run of the same oscillator start and the offset run's zero-charge offset, and the step comes at 150 ns.
     - loop bench ``prestep_residue_ps``, a project row of at most 1 ps, printed only for a part that locks: 2.33, 1.53 and 1.44 ps at tt, ss and ff in the sign-off run of commit 4e3853a (*pending*).

Review of the corners plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A CPU budget of 200 minutes could not close.
     - risks every landing
     - The whole ``.ci/run`` is held at 300 CPU minutes, the loop at 30 a corner, every other bench at 10. Oscillator runs scale to the band's period.
     - ``cpu_s`` of every bench and corner in the README. The quad, detector and start-up benches are within 10 CPU minutes. The vco bench (16 to 19 minutes) and the loop bench (about 32 to 35 minutes on a full machine) are still over their budgets and are listed in ``signoff/pending``.
   * - V2
     - Splitting every device that matters for quadrature multiplies the cost of every deck with the ring.
     - blocks quadrature, risks the CPU budget
     - The ring cell's tails and switching pairs, the ring bias's current-setting devices and the buffers' edge-making devices are split, where the shares over five seeds showed them to matter, and the dummy buffers became their measured input load to pay for it. The oscillator went from 489 to 633 transistors. The quad bench prints each device group's share of the variance from extra single-group seeds.
     - quad bench shares; ``cpu_s``.
   * - V3
     - The devices that set Icp run at weak-inversion density, so Icp moves by tens of percent a part while the trim measures only the oscillator gain.
     - blocks model_agreement, risks bandwidth rows
     - The pump reference's OTA, pass device and source, the ring's constant-gm core and its output sources, and the pump's code reference and legs are degenerated unit banks (``doc/notes/bias-pump-reference-offsets.md``, ``doc/notes/bias-ring-reference-offsets.md``, ``doc/notes/pump-mismatch-offset.md``). Over 20 seeds at tt ibring spreads 3.5% (50% before) and ibcp 5.1%, and the pump's own Icp 12% (40% before). The sources, sinks, reference and followers of the pump are now degenerated units too, with 32-fin sink switches, and ibcp's source banks carry 15 kohm, so Icp spreads 8.8, 10.1 and 8.7% at tt, ss and ff (14.0, 17.7 and 12.4% before; offset runs on the work tree of 2026-12-22, four recorded attempts in ``doc/notes/pump-mismatch-offset.md``).
     - offset run prints the pump current of every seed; the project rows ``seed_bandwidth_low``, ``seed_bandwidth_high`` and ``seed_phase_margin``.
   * - V4
     - The logic bench has no corners and benches share no results, so it cannot take each corner's parameters from block runs.
     - blocks logic_bench as first worded
     - The logic bench takes stated parameter sets in ``tests/cases`` (``logic_tt``, ``logic_ss``, ``logic_ff`` from the vco and detector benches of named sign-off runs, and ``logic_stack`` at the bandwidth stack's and the window's limits). The model bench runs the same RTL around its own corner's measured bands for ``lock_us``.
     - logic bench ``failures``, ``unreachable_caught`` and ``unknown_outputs``; model bench ``lock_us`` at every corner.
   * - V5
     - .ic applies only at time zero, so ring and divider states cannot be set after a supply ramp.
     - risks the start-up fix
     - The start-up bench ramps the supply with ``uic`` and starts the ring with one .ic kick of 50 mV at time zero.
     - ``startup`` bench at every corner and crossing.

Review of the model and logic landing
-------------------------------------

The landing of the model, synthesis and logic benches was read as built, with the logs of a whole ``.ci/run``. Every case is taken up below. The quadrature row is still missed at ss and ff, and the jitter's 3 ps stretch row at ss, and both stand in ``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The lines' common mode was corrected only while the sinks switched, about 2% of each cycle, so in lock it ramped at +1.8 mV/us at tt and +4.4 mV/us at ff, and the pump testbench's common-mode step did not settle. Every loop deck started the lines at VDD/2, which hid it.
     - S
     - Both filter halves sit on a common plate vcb, which the pump's common-mode amplifier drives, so the lines' mean is held at every instant and no common-mode current flows into the lines. The sink loop balances the lines' charge by holding vcb at the amplifier's balance level. The budget, the attempts and the cost are in ``doc/notes/pump-common-mode-plate.md``.
     - cm bench at every corner, the project rows ``common_mode_settled``, ``common_mode_recovery_high`` and ``common_mode_recovery_low``; loop bench ``cm_drift_mv_per_us`` over the settling run's end (``loop_common_mode_drift``) and the offset run with and without the loop's devices drawn (``common_mode_loop_cost``); vco bench ``cm_rejection_db``.
   * - M2
     - The settling run stepped the reference at 150 ns and stopped at 400 ns, before the filter zero's tail had settled, so the pre-step residue, the static phase error and the model comparison were read against an unsettled end.
     - S
     - The step comes at 100 ns and the run goes on to 500 ns, 400 ns after it, so the settled end is read over the last 40 cycles after the comparison's own settling rule holds. A run of two and a half cycles first measures the first detector offset, and the reference moves so that the run starts at the offset run's zero-charge offset (``doc/notes/loop-settling-length.md``). The offset run's seeds, the preset's oscillator points and the settling and transistor runs go on parallel workers to pay for it.
     - loop bench ``model_error_pct``, ``prestep_residue_ps`` and ``phase_error_ps`` at every corner: 5.3, 13.5 and 5.7%, 0.37, 0.54 and 0.07 ps, and 9.0, 12.9 and 7.3 ps at tt, ss and ff in the sign-off run of commit c97c128.
   * - M3
     - The ring-bias noise deck fed the bias cell from an ideal current source, so the bias block's noise on ibring never reached the tail lines, and the switch and cross lines, which one cell makes, were added as if uncorrelated.
     - S
     - The deck runs the bias block on the ring bias cell. .noise of v(switch), v(cross) and v(switch, cross) gives the real cross-spectrum, and the ring's L weights both lines together at their effective ISFs' means and at every point of the cycle. The lines act with opposite signs, so the correlated part partly cancels: the first cell gave 3.60, 3.97 and 3.78 ps. The ring bias cell now runs at four times its current, and 10 pF on ibring filters the bias block's noise, which a mirror passes unchanged (``doc/notes/ring-bias-line-noise.md``). The 3 ps stretch row is still missed at ss.
     - model bench ``jitter_ps`` at tt, ss and ff, 2.71, 3.05 and 2.53 ps (``signoff sim signoff/bafra.toml model`` on the work tree of 2026-12-22, schematic, estimate); unit tests of the ISF step on a sine ring whose ISF is known, and of the line arithmetic with correlated, anti-correlated and uncorrelated lines.
   * - M4
     - model_error_pct compared a sampled-data step response with a fixed 0.1 ns delay, while the bandwidth, margin and jitter rows used a continuous gain with a half-period sampling lag, e^(-sTref/2). The two forms differed by about 12% on the same step, so model_agreement did not test the model behind the other rows.
     - S
     - One model, the sampled-data loop, gives the bandwidth and margin from its sampled gain, the jitter from the time-averaged noise transfers of a sampled loop with each source folded from the reference harmonics, and the step response. Each use takes its run's own measured delay: the model bench's divider and reference-to-UP delays at each N, the settling run's reference-to-UP delay for the comparison, and that delay plus the worst part's divider delay for the seed rows. The half-period lag had taken 4.5 degrees that an impulse of charge does not lose (``doc/notes/model-sampling-lag.md``).
     - sign-off run of commit b60d3e5: model bench ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg`` and ``jitter_ps`` (67.0, 66.4 and 65.4 degrees, 3.57, 3.55 and 3.77 ps at tt, ss and ff) and loop bench ``model_error_pct`` (5.3, 13.6 and 5.8%) and seed rows; unit tests check the sampled gain against the forward gain summed over 8001 harmonics and the folded transfer against a run of the state equations with an oscillator tone at a reference sideband.
   * - M5
     - lock_us took its window trip points, window delay, offset, bias and force settling from the logic bench's stored parameter sets (stale at ff, 21.6 against 19.8 ps), so product code read tests/cases.
     - m
     - The model bench measures each at its corner and prints it: the trip points and window delay from a sweep in its detector runs, the forced and preset settling from the filter testbench, the bias settling from a restart run. The offset is the specification's 15 ps limit on the static phase error, run at both signs (``doc/notes/model-lock-inputs.md``). The window changes 82 to 166 ps after the reference edge, not 5 to 70 ps as the stored sets assumed, and still more than 1 ns from the edge that samples it.
     - sign-off run of commit b60d3e5: model bench ``lock_us`` 2.61, 2.58 and 2.56 us with ``lock_trip_up_ps`` 30.6, 45.0 and 19.8 ps, equal to the detector bench's; unit tests of the lock inputs, and a parameter set of exactly the lock case's keys that locks in Icarus.
   * - M6
     - After a write of N in lock, nd changed at once while locked stayed high for two cycles, one of them with hold high. No case wrote N while locked.
     - S
     - The restart is decoded from the write itself, so the sequencer and the lock detector let go at the write's own edge. nd and band are the sequencer's registers and change only in the bias wait, one cycle after hold has risen (``doc/notes/logic-n-rewrite.md``).
     - logic bench rewrite cases at every N with the tt and ss sets, and the per-cycle check that nd and band change only while hold is high; logic bench on the work tree of 2026-12-22, 542 of 542 cases passed.
   * - M7
     - The drift reserve came from one band between 25 and 125 C and the low supply, and a loop that railed after lock stayed in acquire for ever with cal_fail low.
     - S
     - The ring drift testbench on the bias block measures the band ends at each corner's lowest and highest bands over -40 to 125 C and the supply: they move by up to +19.8% and -12.0% from -40 to 125 C, more than a band can spare, so the reserve is the 15/1024 that ff bands 0 and 1 leave, and a drift beyond it is met by calibrating again. A slip after lock or 1024 cycles without lock starts calibration again and sets STATUS bit 7; three in a row without lock end in cal_fail; a clamped pump code sets STATUS bit 8 (``doc/notes/logic-drift-reserve.md``, ``doc/notes/logic-recalibration.md``, ``doc/ring-drift.md``). The ring's drift itself stays pending as ring_temperature_drift.
     - logic bench drift cases from each extreme to the other with the measured band-end drifts (16 within the reserve, which must hold lock, and 16 over the whole range, which must end locked), rail cases that calibrate again and relock, the window-never-clear case and the clamp case; the same run.
   * - M8
     - The band step after the reach check was never exercised, and where it acted it repeated both gain windows and missed 3 us.
     - S
     - The band of the bracketing pair with more room, from the two counts at dV = 0 and the stated span up and down, is forced, and the check fails without a step. The ring's measured shape puts dV = 0 at 17 to 43% of a band's span, so the logic bench's analog side now follows it. The gain windows end on the target's side and the loop starts there when the target is nearer it (``doc/notes/logic-band-room.md``).
     - logic bench step cases (the sweep points where the nearer band fails the check, two with the ss set's 194 ns force settling) and reach-edge cases at the top of band 31 and the bottom of band 0; every lock within 2.96 us in the same run.
   * - M9
     - The ckcnt counter's 12-bit increment was a ripple of half adders, with -362 ps of setup slack at the slow libraries with ckcnt at 400 ps, and the rate it must count at was stated nowhere.
     - S
     - The counter is three 4-bit stages, each stepping on a carry registered one edge ahead, and its gray code follows one edge late, so every edge is still counted. constraint.sdc states ckcnt at 400 ps, the ring's fastest (415 ps at ff, band 31 at dV = +0.25 V) with 4% in hand, and 585 and 816 ps at tt and ss.
     - flow bench ``setup_slack_ns`` and ``hold_slack_ns`` at the slow and fast libraries with the 5% derate : +0.044 ns at the slow libraries, with its worst path in the counter's stages, and +0.022 ns of hold at the fast ones, no route violation (``signoff sim signoff/bafra.toml flow --corner tt`` on the work tree of 2026-12-22, routed layout).
   * - M10
     - The window's rising trip point spread 2.3 times from ff to ss (19.8 to 45.0 ps), because busy charged a near-threshold NMOS gate through a resistor, the slow sampler read it high on the RC curve, and busy started lowest and charged through the largest resistor at ss.
     - m
     - Busy charges through 10 kohm onto a 24-fin lvt PMOS gate on VDD. Its capacitance falls once busy passes VDD less the PMOS threshold, which comes early in the ramp at ss and late at ff, so the slow corner's longer decode and sampler delays are offset. Ramps from a capacitor switched at the reference were tried and not kept, because a diode-referenced current falls at ss, as the resistor's does, and the ramps settled over several cycles or oscillated (``doc/notes/pfd-window-busy-gate.md``). The two crossings that set the passives against the transistors fall outside 20 to 40 ps, since Rbusy still follows rscale (listed with the crossings).
     - detector bench ``trip_up_ps`` and ``trip_down_ps`` at every corner, 30.6, 33.7 and 23.1 ps and 28.9, 31.3 and 23.1 ps at tt, ss and ff (``signoff sim`` on the work tree of 2026-12-22, schematic); the window_busy_length fault redrawn as an 8-fin gate, trip_down 12.8, 17.2 and 8.4 ps; the model bench's lock trip points.
   * - M11
     - The quad bench's group shares came from seed 1 alone (share_sum_over_whole 0.68 to 1.33) and pointed at the buffers, while over five seeds the ring tails carried half the variance at tt and ss (seed 1 had given them 2 to 3%).
     - m
     - Shares are taken over five group seeds outside CI. The ring cell's cross tail is nine 12-fin units, its switching pairs eight 20-fin units a side and its switching tail twelve degenerated 21-fin units. The quadrature buffers' first stage has 16 units, the latch 4 and the output stage 12 one-fin units a type. The dummy quadrature and tap buffers are replaced by a series R and C of their measured input load, which pays for part of the added instances (``doc/notes/quad-mismatch-run.md``, seven attempts). The spacing sigmas fall from 1.9 to 3.2 degrees to 1.1 to 1.5 degrees. tt is met, ss and ff still miss (*pending*), and the 200-seed run has 8 seeds above 3 degrees.
     - quad bench at every corner with 20 seeds, 2.76, 3.99 and 3.47 degrees at tt, ss and ff (``signoff sim`` on the work tree of 2026-12-22, schematic, before the ring bias cell grew; 2.86 degrees at tt after it); ``make quad-seeds`` at tt, sigmas 1.07 to 1.17 degrees and 3.75 degrees worst of 200.
   * - M12
     - Figures that could not be measured fell back to stand-ins: sentinels in the vco bench, another ratio's divider delay in the model bench, and the whole run as the transistor run's power window. The pump code-leg fault stopped the model bench at ss because the faulted pump's operating point was not found.
     - m
     - A figure that cannot be measured is not printed, so its row fails as unmeasured. The model bench's pump run falls back to a supply ramp whose end seeds the operating point, as the detector and oscillator runs do, and a pump that still cannot be solved stops the bench with its reason.
     - unit tests of the vco bench's figure helpers and of the pump run's fallback; the pump code-leg fault at every corner (``bandwidth_low``).

Review of the common-mode, model and calibration landings
---------------------------------------------------------

The pump, filter, netlist, bench, model and RTL changes were read as built at one commit, with the logs of a whole ``.ci/run``, short single-corner runs, 2.5 µs runs of the loop bench's own settling decks and one-edit changes to the RTL run through the logic bench. Every case is taken up below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The bandwidth, margin and seed rows took the oscillator gain as the average between the forced settings, while the loop runs on the ring's local slope wherever it locks, and the ring tunes in an S. Over the lock voltages that the reach check admits the bandwidth spans 6.4 to 18.7 MHz at tt.
     - S
     - Both benches judge every N at the lowest, the calibrated and the highest lock voltage that the reach check admits, with the local gain from the band's tuning measured at five voltages and at the reach's ends (``bafra/reach.py``). Four attempts are recorded: a trim from the slope on the target's side, a trim from the parabola through the three counts, a narrower reach, and a steering that sets the cross diodes' source, which holds the local gain within 0.80 to 1.28 of the average at three bands but was not taken (``doc/notes/loop-bandwidth-local-gain.md``, ``doc/notes/ring-steering-linearity.md``). bandwidth_low, bandwidth_high and both seed bandwidth rows stay *pending* with their figures over the reach. Since bandwidth_low now fails without it, the pump code-leg fault is judged by phase_margin, which it pulls to 0.5 to 45.4 degrees (faults check of the sign-off run of commit 2ff7fc2).
     - model bench ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` at every corner over N = 6 to 10, and loop bench ``seed_bw_min_mhz``, ``seed_bw_max_mhz`` and ``seed_pm_min_deg`` over N = 6, 8 and 10 (7 and 9 *pending*), each over the three lock voltages: 6.34 to 19.06, 6.41 to 14.06 and 8.33 to 16.20 MHz with 62.4 to 62.6 degrees, and over the seeds 5.23 to 26.78, 4.10 to 18.20 and 8.38 to 50.82 MHz with 56.8, 58.0 and 49.7 degrees at tt, ss and ff (sign-off run of commit 2ff7fc2); ``tests/test_reach.py``, the local slope of an S-shaped curve with a known slope within 3%.
   * - P2
     - At ff and 125 C the pump's off line switches leak, and the switch at the far line leaves saturation, so the static offset moves with the lock voltage (matched -2.53 and +2.49 ps at dV = -0.2 and +0.2 V, up to 5 ps on seeds). The loop bench locked only near dV = 0, so no row saw it.
     - S
     - The offset run takes a line voltage. The loop bench runs the worst part's offset run at both ends of the admitted reach at N = 8 and moves the settling run's offset by what that run shows between dV = 0 and each end; static_phase_error is the worst of the three. Ten recorded attempts on the line switches (threshold flavours, length, pull-downs, a wider NMOS gate swing, dummies) either leave more than 1 ps of move or upset the pump's source and sink balance or its current, and ideal gate drives still leave about 1.7 ps at ff, so the pump is unchanged (``doc/notes/pump-line-switch-leakage.md``). static_phase_error and the plan's 1 ps (pump_line_voltage_offset) stay *pending*.
     - loop bench ``phase_error_ps`` with ``phase_error_low_ps``, ``phase_error_lock_ps`` and ``phase_error_high_ps`` at every corner, 12.75, 15.12 and 14.98 ps at tt, ss and ff, each at the reach's high end (sign-off run of commit 2ff7fc2); ``tests/test_offset.py`` and ``tests/test_loop_model.py``.
   * - P3
     - loop_common_mode_drift read the last 200 ns of a run that ended 400 ns after the step, inside the step's own common-mode tail, and a note claimed that the static offset crept by 2 ps/µs.
     - m
     - The settling run goes on to 650 ns and the row reads 450 to 650 ns. The lines' mean then moves by 0.1 mV/µs or less at tt and ss while the plate still settles, and the offset moves by less than 0.1 ps. The notes on the settling length and the common plate are corrected (``doc/notes/loop-common-mode-drift-window.md``).
     - loop bench ``cm_drift_mv_per_us`` at every corner, -0.02, -0.03 and +0.15 mV/µs at tt, ss and ff (sign-off run of commit 2ff7fc2).
   * - P4
     - The recovery rules were exercised but not pinned: four one-edit RTL changes passed all 542 cases, and no case showed what the start from the forced setting is for.
     - S
     - A phase step in the logic bench's analog side is spread over one reference period, so a step beyond half a period slips. Slip and loss cases, exact calibration and loss timing in the rail and window-never-clear cases, and two cases at the top of band 31's reach at ss where the forced start locks within 2.65 µs and the preset start does not (``doc/notes/logic-recovery-rules.md``, ``doc/notes/logic-forced-start.md``).
     - logic bench, 0 of 548 cases failed (sign-off run of commit 2ff7fc2); 13 one-edit RTL changes run outside CI on scratch copies, each failing at least one case.
