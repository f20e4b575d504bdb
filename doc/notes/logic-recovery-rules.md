# Logic: cases that pin the recovery rules

The lock detector and the sequencer recover from a lost lock by four rules, with the acquisition limit beside them:

| Rule | Where | Value |
|---|---|---|
| A slip in lock drops locked | bafra_lock | at the edge the slip is seen |
| A slip after the first lock starts calibration | bafra_sequencer (`lost`) | at that same edge |
| Calibrations in a row without lock before cal_fail | bafra_sequencer (RETRIES) | 3 |
| Lock is lost on flagged cycles | bafra_lock (LOSS_COUNT) | 4 in the last 8 |
| Acquisition without lock before a new calibration | bafra_sequencer (ACQUIRE_LIMIT) | 1024 cycles |

The logic bench exercised these rules but did not pin them. Each of four one-edit changes to the RTL left all 542 cases passing: a slip in lock that no longer drops locked, a slip after lock that no longer starts calibration, RETRIES of 4, and a LOSS_COUNT of 5 (the bench as it was, on scratch copies of the work tree of 2026-12-22). The rail cases lose lock by the window flag long before they slip, because the railed phase moves only 0.05% of a period a cycle, and in five of the eight the acquisition limit starts the calibration before the phase reaches the half period where the slip check trips. The relock cases step the phase by 1 ns, which stays inside that half period. stuck_window_tt asked only for cal_fail within 8000 cycles, which four calibrations also meet.

## Analog side

A phase step is now spread over one reference period (`Analog.shift`). The model used to jump fb's phase at once, so a late step sent an fb edge twice and an early one lost an edge, and the RTL saw a step of 0.4 period the other way instead of a slip. Spread over a period, a step beyond half a period leaves one period with no fb rise (late) or with two whole fb pulses (early), as a real step does.

The bench also counts the fb rises it sends in each period. A period with none or two while the detector runs is a slip as the RTL's counters see it, so the bench finds the slip without reading the RTL.

## Cases and checks

The rules' values are constants of the bench (`bafra/logic_cocotb.py`) and are never read from the RTL, so an edited parameter does not carry the bench along with it.

| Case | Stimulus | Pass condition |
|---|---|---|
| slip_tt_n8, slip_ss_n10 | three phase steps of 0.6 fb period (1.5 ns) in lock, late, early and late at tt, early, late and early at ss | each time, locked falls and hold rises at one edge, exactly 3 cycles after the period whose fb count stepped, then lock within 3 us with STATUS bit 7 set and no cal_fail after the third |
| loss_tt_n8, loss_ss_n10 | window flag forced high in lock, 3 cycles in every 8 for 96 cycles, then 1, 1, 1, 0, 0, 0, 0, 1 | lock held through the first pattern, lost exactly 3 cycles after the fourth flag is sent, then lock again within 40 cycles without a calibration and with STATUS bit 7 clear |
| stuck_window_tt (check added) | window flag never clear | exactly three acquisitions of 1024 cycles each, and cal_fail rising as the third ends |
| rail cases (check added) | ring railed 0.05% short | calibration starts at the earlier of 3 cycles after the first period whose fb count stepped and 1025 cycles after lock fell |

The window is forced on top of the model's own level, which is clear in lock at tt and ss. The loss patterns also pin the length of the window (the first has 4 flagged cycles in every 9, the second has no more than 3 in any 7). Three slips in a row, each followed by a lock, also pin that a lock clears the count of calibrations.

## One-edit changes

Each edit was applied to a scratch copy of the RTL, and the whole logic bench (`python3 benches/logic.py`) ran there with the bench of this note. None of the edits is committed.

| Edit | Cases failed | Caught by |
|---|---|---|
| none | 0 of 548 | |
| bafra_lock: `slip \|\|` removed from the loss condition | 2 | slip_tt_n8, slip_ss_n10 (locked still high with hold high) |
| bafra_sequencer: the slip term of `lost` tied low (the acquisition limit starts the calibration) | 5 | slip_tt_n8, slip_ss_n10 (locked low and hold low 3 cycles after the slip), rail_fast_tt, rail_fast_ss, rail_slow_ss (calibration 57 to 381 cycles late) |
| bafra_sequencer: `slip && locked_once` made `slip` (slips before the first lock count too) | 29 | 24 lock and sweep cases, edge_bottom_inside_ss_n6, drift_cold_to_hot_ff_n10, relock_ff, slip_tt_n8, rail_fast_ff (no lock within 3 us) |
| bafra_sequencer: `from_force` tied low (note "Logic: what the start from the forced setting buys") | 2 | start_top_ss_n6, start_top_ss_n10 (no lock within 2.65 us) |
| RETRIES 3 to 2 | 1 | stuck_window_tt (two acquisitions) |
| RETRIES 3 to 4 | 1 | stuck_window_tt (four acquisitions) |
| bafra_sequencer: retries no longer cleared in lock | 2 | slip_tt_n8, slip_ss_n10 (fail after the third slip) |
| LOSS_COUNT 4 to 3 | 2 | loss_tt_n8, loss_ss_n10 (lost with 3 in 8) |
| LOSS_COUNT 4 to 5 | 2 | loss_tt_n8, loss_ss_n10 (kept with 4 in 8) |
| bafra_lock: a window of 7 cycles | 2 | loss_tt_n8, loss_ss_n10 (kept with 4 in 8) |
| bafra_lock: a window of 9 cycles | 2 | loss_tt_n8, loss_ss_n10 (lost with 3 in 8) |
| ACQUIRE_LIMIT 1024 to 1023 | 6 | stuck_window_tt (acquisitions of 1023 cycles), rail_slow_tt, rail_fast_ff, rail_slow_ff, rail_fast_stack, rail_slow_stack (calibration a cycle early) |
| ACQUIRE_LIMIT 1024 to 1025 | 525 | nearly every locking case, because 1024 wraps to 0 in the 10-bit timer and every acquisition ends at its first cycle |

The runs are logic bench runs of scratch copies of the work tree of 2026-12-22, model. The unedited copy took 89 CPU s for its 548 cases, as much as the 542 cases took before (89 CPU s), so the six new cases cost about 1 CPU s between them. `signoff sim signoff/bafra.toml logic` on the work tree of 2026-12-22 passed all 548 cases in 105 CPU s, with the machine loaded by other runs, and its longest lock is still 2.97 us (edge_bottom_inside_ss_n6).
