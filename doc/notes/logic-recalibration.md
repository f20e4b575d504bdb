# Logic: calibration again after a slip or a timeout

A loop that drifts onto its rail after lock slips cycles. The sequencer went from locked back to acquire when lock fell and then waited there for ever, with cal_fail low, because nothing but a write of N or a reset started a calibration. The lock detector asked for 256 clear cycles after a slip in lock (note "Logic: a railed loop read as locked after a slip"), so such a loop was never declared locked again, but it was never mended either.

Fix:
- The sequencer calibrates again from the bias wait when the lock detector reports a slip after the loop has locked, or when acquisition has lasted 1024 cycles (2.56 us) without lock. Slips before the first lock are left out, because the sampled fb count also steps when the free-running fb edge passes the falling reference edge in pull-in.
- STATUS bit 7 (recalibrated) is set when it does and cleared by a write of N or of the band register.
- After three calibrations in a row without a lock the sequencer stops in fail with cal_fail high, so a loop that can never lock is reported.
- The 256-cycle rule after a slip is gone from the lock detector, because a slip in lock now ends the acquisition.
- The trim reports a clamped pump code in STATUS bit 8.

The logic bench covers each path:
- rail cases (8): the ring drifts until the rail leaves it 0.05% fast or slow. The loop must lose lock, calibrate again on another band and lock there within 3 us of the calibration's start, with STATUS reading recalibrated.
- stuck_window_tt: a window flag that never clears. The sequencer must calibrate three times and end in fail with cal_fail and recalibrated set.
- relock cases: a 1 ns phase step in lock must relock within 1 us without a calibration.
- clamp_tt: bands narrowed until the trim needs code 64.5 must lock with the code clamped at 63 and STATUS bit 8 set. Every other locking case checks that the bit is clear where the counted code lies within 1 to 63.

The note "Logic: cases that pin the recovery rules" adds slip and loss cases and timing checks that fail when any of these rules moves by one step.
