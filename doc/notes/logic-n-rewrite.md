# Logic: lock held across a write of N

A write of N took effect on the divider at the write's clock edge, while the register block raised its restart pulse one cycle later. The sequencer then raised `hold` at the next edge and the lock detector cleared `locked` one edge after that. So after a write in lock, nd had already changed while `locked` stayed high for two cycles, one of them with `hold` high. No case of the logic bench wrote N while locked, so nothing caught it.

Fix:
- The restart is decoded from the write itself, so the sequencer returns to the bias wait and the lock detector clears at the write's own edge. `hold` rises and `locked` falls in the same cycle.
- nd is a register of the sequencer, loaded from N only in the bias wait, one cycle after `hold` has risen. A band write restarts calibration the same way, and the band output is the sequencer's own, so neither nd nor band changes while the detector runs.

The logic bench now writes N in lock at every N from 6 to 10 with the tt and ss sets (rewrite cases). Each checks that `locked` is low and `hold` high at the first falling edge after the write, that nd has not moved at that edge, and that the loop locks again at the new N within 3 us of the write. Every case also checks on every cycle that nd and band change only while `hold` is high in that cycle and the one before.
