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
     - Logic bench sweep across one band step (*pending*, logic not built); model lock time (*pending*).
   * - R2
     - A lock rule built on cycle slips alone reads a railed loop that slips once in 250 cycles as locked most of the time.
     - blocks logic_bench, lock_time
     - The detector raises a window flag when UP and DN differ for over 25 ps, held in a sampler until the next comparison. Lock needs 32 clear cycles and no slip.
     - Detector bench ``benches/dev/pfd_tb.sp`` (run at tt); logic bench case beyond reach (*pending*).
   * - R3
     - The first quadrature budget failed its own row in 71% of 20-seed sets.
     - blocks quadrature
     - Budget of 0.3 degrees systematic and 0.7 degrees sigma, and buffer inputs that do not turn their own offset into edge shift.
     - quad bench with 20 seeds (*pending*, bench not built).
   * - R4
     - A ring stage loaded 5% more than the others moves a spacing by about 1.1 degrees.
     - risks quadrature
     - A tap buffer and a quadrature buffer pair hang on every stage, dummies on stages 2 and 4 and on three taps.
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
     - Filter cell values; model bench pm_min_deg (*pending*, model not built).
   * - R8
     - The bandwidth stack left out the RC spread and used the approximate crossover.
     - risks bandwidth_high, bandwidth_low
     - Trim from the exact crossover, 256-cycle gain windows and a 6-bit pump code of 0.625 uA steps.
     - Pump cell code steps; trim unit test and model bench (*pending*).
   * - R9
     - The model agreement figure, as first planned, passes or fails for the wrong reason.
     - blocks model_agreement
     - The loop settles 200 ns from .ic states, then the bench's reference is delayed by 50 ps at an edge and the run goes on for 300 ns. The bench prints the measured step.
     - loop bench ``step_ps``, 50.0 ps at tt and ss; the comparison and its unit tests come with the model (*pending*).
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
     - Still open. The band search in the logic must pick the band that leaves the measured drift in reserve. It is listed in ``signoff/pending`` under ``logic``.
     - Logic bench and a drift run on the model (*pending*).
   * - S2
     - The loop bench runs matched devices, so the pump and detector mismatch that dominates the static phase error is never drawn.
     - risks static_phase_error
     - Still open. Fixed-seed mismatch runs of the receivers, detector and pump, adding the worst seed's offset to the loop's figure, are listed in ``signoff/pending`` as ``mismatch_phase_error``.
     - (*pending*)
   * - S3
     - During preset and force the detector keeps pumping, which pulls the forced lines by about 40 mV and skews the gain measurement.
     - risks bandwidth_high
     - Fixed in the detector: a ``hold`` input holds both flip-flops in reset, so the pump is idle and the window flag is cleared. The sequencer must assert it through preset and force (logic, *pending*).
     - Detector bench ``benches/dev/pfd_tb.sp`` with hold high.
   * - S4
     - The window flag had no defined hold time, so the logic could sample a short pulse as zero and miss loss of lock.
     - blocks logic_bench
     - Fixed in the detector: a sampler, clocked when both detector flip-flops are set, reads whether the first edge led by more than about 25 ps. ``window`` is a static level that changes once per comparison, 5 to 70 ps after the reference edge near lock, and holds until the next. The logic must sample it with about 20 ps of hold margin after its reference edge.
     - Detector bench ``benches/dev/pfd_tb.sp``, read in the middle of the next cycle: trip points +24.4 and -23.1 ps at tt, +30.6 and -28.1 ps at ss, +14.4 and -13.1 ps at ff. The spread over corners is wider than wanted and stays open with the logic.
