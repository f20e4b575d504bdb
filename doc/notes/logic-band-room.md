# Logic: band chosen with room before the gain windows

The search counted the two bands that bracket the target at dV = 0 and kept the one whose count lay nearer the target. The reach check after the two gain windows could then step the band once and measure again. With both step branches removed every case of the logic bench still passed, so the step was never exercised, and with the neighbour count removed the step acted and 17 cases missed 3 us, because each step repeats both 320-cycle gain windows. At ss the lock leaves 116 to 136 spare cycles, and re-forcing alone needs 128.

The ring's tuning is also far from straight. The ring shape testbench puts dV = 0 at 17 to 43% of a band's span (`doc/ring-drift.md`), so from dV = 0 a band reaches 9 to 28% up and only 4 to 11% down. The logic bench's analog side took every band as straight between its ends, so it could not show that the nearer band is often the one without room.

Fix:
- The sequencer forces the band of the pair that leaves the target more room, from the two counts at dV = 0: the room up is the count times (1 + 93/1024)(1 - 15/1024) less the target, the room down is the target less the count times (1 - 50/1024)(1 + 15/1024), and a band's room is the smaller. 93/1024 is the least rise to +0.2 V measured (ff band 0). 50/1024 lies between the least fall to -0.2 V measured (4.0%, ss band 28) and the least at ff (5.7%), where the widest band steps make the choice count: 41/1024 sent a target at ff N = 6 to band 0, which lacked room, and 59/1024 sent one on the stack set moved to 125 C to band 18, which lacked room too.
- The reach check that follows fails calibration without a step.
- The gain windows end on the forced setting on the target's side, and the loop starts from that setting where the target count lies nearer its count than the count at dV = 0. At ss a target near a band's edge otherwise pulled in for over 3 us.
- The logic bench's analog side now follows each corner's measured shape in 0.05 V steps.

With these, all 542 cases of the logic bench pass, the longest lock over the lock, sweep, step and edge cases is 2.96 us (edge_bottom_inside_ss_n6), and the longest lock of an ordinary sweep point is 2.72 us (logic bench on the work tree of 2026-12-22). The step cases are the sweep points at which the band with the nearer count fails the reach check: two with the ss set, whose forced lines take 194 ns to settle (N = 9 and 10), and one with the stack set (N = 10). They lock within 2.52, 2.56 and 2.47 us.

The edge cases place the target 0.1% inside and outside the reach with its reserve, at the top of band 31 with N = 10 and at the bottom of band 0 with N = 6, beyond one count of the forced window (0.16% at N = 10, 0.26% at N = 6). The forced counts resolve no finer than one count, so a target 0.1% from the limit itself can fall either way.
