# Detector: a reset that goes through the latch, and CML swings set by one replica

After the resistor-load flops (`doc/notes/pfd-latch-mismatch.md`) one offset-run seed still failed at tt (seed 19) and five at ss (10, 13, 15, 18 and 19). We probed them with every transistor of the receivers, detector, pump and bias drawn, writing the reset, reset_n, both masters and both slaves. Four separate causes turned up, and each one is removed by one change below.

## Causes

- **The reset rested half way (seed 19, tt).** With reset at 0.29 V the slave clear pulled qp part of the way down while the master kept its set state (mp 0.61 V against mn 0.40 V). The slave tracks the master while its clock is high, so this clear acts linearly, and the reset loop found a stable middle point. The master clear (2 fins lvt) needed far more gate drive than the slave clear (3 fins lvt) before it flipped its latch.
- **A cleared master was set again (seeds 19 at tt, 17 at ss).** During the reset the clear held mp at 0.08 V, but mn did not rise, because the arm device still conducted: its gate is clkn, whose low level was 0.50 to 0.54 V. When the reset ended, both master outputs were low and the arm current tipped the latch back to set, so DN stayed high for the rest of the run.
- **The receiver swing followed the vbn diode.** The receivers' low level of 0.50 V came from vbn alone: vbn spread from 0.316 to 0.374 V over three seeds at tt, and a 2-fin lvt diode in weak inversion carries its whole 15 mV offset into every tail on vbn. At ss and −40 C, 23 mV of vbn halved the receiver current.
- **The decode did not reach a logic low (seed 19, ss).** reset_n fell only to 0.51 V at ss, because the decode tail on vbn was weak in that seed, and the reset inverter never switched. In seed 10 the slow fall let the first flop clear before the reset was fully up, and the reset loop rang.
- **The master lost its state at the clock edge (seed 11, ss).** With a 0.19 V master swing the hand-over from the arm pair to the hold pair at the rising clock collapsed the master's differential to 65 mV, and it flipped without any reset.

## Fixes

- The master clear is a 4-fin slvt device and the slave clear stays 3-fin lvt, so the master flips at a lower reset level than the slave clear acts. The clear then always passes through a regenerative latch, and the reset loop has no resting middle point.
- A 2-fin slvt PMOS (Nmrelease) lifts mn while the reset is high. Its gate is the delayed reset_n (reset_b), which is already inside the reset block. The master therefore leaves every reset fully cleared.
- The receivers' tails and the decode tail now take vtail, the gate voltage that the detector's replica loop sets for the flop tails, as 1-fin units (ten in each receiver, eight in the decode). Every CML swing before the pump then follows one replica, not the vbn diode. The receiver loads are 7 kohm, for a 0.42 V swing at 60 uA. The decode's load is 14 kohm, so reset_n reaches the floor of its stack with any tail offset.
- The replica is built from eight 1-fin tail units with half the resistors (6.25 kohm and 3.5 kohm), and the error amplifier's input pair and mirror are four 1-fin units each. Over 20 seeds at ss the spread of vtail fell from 36 to 23 mV.
- The replica target is 0.30 V below VDD instead of 0.25 V (Rtop 30 kohm, Rbottom 40 kohm). The extra swing keeps the master latch regenerating through the clock hand-over at ss.
- The vbn diode of the bias block is two 1-fin units, because its offset moves every tail that still uses vbn.

Every deck that carries the receivers, detector and bias has 44 more transistors: one in the bias block, 16 in the replica, 7 in the decode, one in each flop and 9 in each receiver. The offset run draws 449 transistors instead of 405. The detector now has a port vtail, which the top level wires to both receivers.

## Attempts

Each row is an offset run from the operating point, seeds 1 to 20, on copies of the built netlists. The ss column also counts seeds that only the longer supply-ramp settle recovered (`doc/notes/offset-ramp-settle.md`).

| Change, cumulative | Working at tt | Working at ss | Working at ff |
|---|---|---|---|
| Before (sign-off run of commit 948ca62) | 19 | 15 | 20 |
| Master clear 4-fin slvt, slave clear rvt | seed 19 fails (DN master not cleared) | 3 of 6 failing seeds recovered | not run |
| Slave clear back to lvt | seed 19 fails | 10, 15 and 18 recovered, 12, 13, 17 and 19 fail | not run |
| Decode tail in four units, 28 kohm reset_n load | seed 19 fails (master set again after clear) | 19 recovered, 12 and 17 fail | seeds 3 and 19 work |
| vbn diode and receiver tails in units, 8 kohm receiver loads | 19 works | 13 and 17 fail | seeds 3 and 19 work |
| Nmrelease on mn | 19 works | 13 and 17 fail | seeds 3 and 19 work |
| Receivers and decode on vtail | 20 | 17 (10, 11 and 13 fail) | 20 |
| Decode eight units, 14 kohm reset_n load | not run | 10 recovered, 11 and 13 fail | not run |
| Replica and amplifier in units | 20 | 18 (10 and 11 fail) | 20 |
| Replica target 0.30 V (kept) | 20 | 20 | 20 |

## Results

Offset run inside the loop bench (`python3 benches/loop.py --corner tt|ss|ff`, schematic, every transistor of the receivers, detector, pump and bias drawn, all 20 seeds from the operating point):

| Figure | tt | ss | ff |
|---|---|---|---|
| Failing seeds | 0 | 0 | 0 |
| Zero-charge offset, mean | 0.8 ps | 0.6 ps | 1.0 ps |
| Zero-charge offset, sigma | 3.8 ps | 5.9 ps | 3.9 ps |
| Worst offset | 8.0 ps (seed 4) | 13.8 ps (seed 4) | 8.2 ps (seed 4) |
| Pump gain, mean | 21.1 uA | 15.7 uA | 29.6 uA |
| Pump gain, sigma | 13.9% | 17.3% | 12.3% |

Before this change the worst working offset was −19.1 ps at tt and −28.3 ps at ff, both from seed 3, whose offset is now −4.0 and −5.7 ps. The wider master swing took most of it.

Window trip points from the detector bench (matched devices, 2 ps lag steps):

| Rbusy | tt up / down | ss up / down | ff up / down |
|---|---|---|---|
| 23.5 kohm | 32.3 / 32.3 ps | 47.0 / 43.0 ps | 23.1 / 23.1 ps |
| 21.5 kohm | 30.6 / 28.9 ps | 45.0 / 41.0 ps | 19.8 / 23.1 ps |
| 21 kohm (kept) | see the README | 45.0 / 39.0 ps | 19.8 / 21.5 ps |

The falling trip point moves by 1.8 times from ff to ss and sits inside 20 to 40 ps at 21 kohm. The rising one moves by 2.3 times, so no value of Rbusy holds it inside the window at both ss and ff. Two trials of the source follower Nupfirst, which releases busy when UP is set first, were run at 22 kohm and not kept: slvt gave 23.1 / 28.9, 37.0 / 39.0 and 15.0 / 21.5 ps at tt, ss and ff, and lvt gave 27.0 / 28.9, 41.0 / 41.0 and 17.5 / 23.1 ps. A faster follower lowers the rising trip point at every corner, most at ff, so it widens the spread instead of narrowing it.

## Runs

- Probes of seeds 3, 8, 10 to 13, 17, 18 and 19 at tt, ss and ff with the reset, decode, master and slave nodes written, on copies of the built netlists.
- Offset runs of the whole table above, split into groups of seeds.
- The detector bench at tt, ss and ff for every row of the trip-point table and for the two follower trials.
- The loop bench at tt, ss and ff on the kept design (`doc/notes/loop-worst-seed.md`).
- Not run: the crossings, and the 200-seed quad run. The quad and vco benches do not carry the receivers or the detector and were not run again. The start-up bench carries the bias block, whose only change is the split vbn diode, and was not run again.
