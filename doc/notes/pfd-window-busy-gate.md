# Detector: window trip point spread over the corners

Busy is pulled up by Rbusy (10 kohm) onto the gate of Nbusycap, a 24-fin 100 nm lvt PMOS whose source, drain and body sit on VDD. The window sampler still reads busy when reset_n falls, with its first stage unchanged (1-fin slvt PMOS over two 2-fin sram NMOS).

Before this change busy charged onto the gate of a 6-fin 100 nm NMOS through 21 kohm. The rising trip point then ran from 19.8 ps at ff to 45.0 ps at ss, 2.3 times, so no value of Rbusy held it inside 20 to 40 ps at both ends (Detector: a reset that goes through the latch, and CML swings set by one replica, section Results).

## Cause

Probes at lags of 10, 20, 30, 40, 50 and 90 ps of either sign showed where the time goes.

- The sampler does not switch at its static threshold (0.42 to 0.44 V at every corner). Its sram pull-down is slow, so busy must stand at about 0.54 V at tt and ss, and between 0.42 and 0.51 V at ff, when reset_n falls. That is high on the flat part of the RC curve.
- Busy starts from a floor of 0.17 V at ss and 0.22 V at ff, so the slow corner also has the longest swing.
- The resistor follows rscale (1.2 at ss, 0.8 at ff), so the ramp is slowest where the devices are slowest.

Scaling the trip points by the resistor's current leaves a spread of about 1.5 times from the decode, the floor and the sampler alone. A ramp that tracks the reference period would therefore still sit at the edge of 1.5 times, and a current that is larger at ss than at ff is needed to do better.

## Fix

The busy capacitance is now a PMOS gate on VDD. Its channel is inverted while busy lies below VDD less the PMOS threshold and empties above it, where the capacitance falls to the overlap part. That level, taken as the drain of a 1-fin lvt PMOS diode at 2 uA, is 0.33 V at ss, 0.40 V at tt and 0.49 V at ff. At ss the capacitance drops early in the ramp and at ff late, which offsets the slower decode and sampler at ss. The gate does not follow cscale. The transistor count is unchanged.

## Attempts

Runs on the work tree of 2026-12-22, schematic. The probe runs used the detector bench's deck and stimulus on copies of the built netlists, with the window read as in the bench. The coarse probe stepped the lag by 10 ps (52 to 77 CPU s a run) and the fine probe by 2 ps from 12 to 50 ps (125 to 129 CPU s). A bracket such as 30-40 gives the last clear and the first set lag.

| Attempt | tt up / down | ss up / down | ff up / down | Kept |
|---|---|---|---|---|
| Before, detector bench (149 CPU s at tt and ss) | 30.6 / 28.9 ps | 45.0 / 39.0 ps | 19.8 / 21.5 ps (sign-off run of commit b60d3e5) | |
| A. Switched-capacitor current: a 1-fin lvt PMOS diode pair drawn down by 20 fF switched at the reference, eight mirror units charging 1.2 fF, coarse probe | 40-50 / 40-50 | above 90 / 50-90 | not run | no |
| B. As A, with 470 kohm beside the switched capacitor for the operating point, and a sampler of lvt devices (static threshold 0.31 V at every corner), coarse probe | 20-30 / 20-30 | 40-50 / 40-50 | 10-20 / 10-20 | no |
| C. A current of one NMOS gate-source voltage over the switched capacitor, coarse probe | erratic | 30-40 / 30-40 | not run | no |
| D. As C, with 40, 100 or 200 fF on the follower's gate, coarse probe | erratic, or never started with 200 fF | never started with 200 fF | not run | no |
| E. As B, with an 8-fin lvt PMOS over a 1-fin lvt NMOS in the sampler, coarse probe | 30-40 / 40-50 | 50-90 / 50-90 | 30-40 / 30-40 | no |
| F. 21 kohm onto a 6-fin lvt PMOS gate | 20-30 / 20-30 (coarse) | 36-38 / 34-36 | 18-20 / 22-24 | no |
| F. 21 kohm onto a 6-fin sram PMOS gate, coarse probe | 20-30 / 20-30 | 30-40 / 20-30 | 10-20 / 10-20 | no |
| F. 16 kohm onto a 12-fin lvt PMOS gate | not run | 40-42 / 38-40 | 24-26 / 28-30 | no |
| F. 10 kohm onto a 24-fin lvt PMOS gate, fine probe | 30-32 / 28-30 | 32-34 / 30-32 | 22-24 / 22-24 | yes |
| F. 7.5 kohm onto a 32-fin lvt PMOS gate | not run | 20-22 / 16-18 | not run | no |

- A. The diode held its node at VDD less its source-gate voltage, 0.41 V at tt and 0.34 V at ss, so the current was lower at ss, and busy sat on a 0.04 to 0.13 V floor below a ramp too weak near the sampler's dynamic threshold.
- B. The diode node was 0.41, 0.34 and 0.50 V, so the current was 1.46 times larger at ff than at ss, and the spread grew to about 3 times. A ramp from a switched capacitor also settles over several cycles, which the model bench's two cycles from the operating point do not allow.
- C and D. The loop of a source follower and a PMOS mirror around the switched capacitor fell into a relaxation oscillation of about three reference cycles at tt. A capacitor on the follower's gate slowed its start past the run. Its settled ss figures were the best of the switched-capacitor attempts.
- E. A sampler threshold that follows the PMOS diode did not make up for the lower current at ss.
- F. The PMOS gate lowers the ss trip points and leaves ff nearly unchanged. A larger share of the busy capacitance moves ss further, and at 32 fins the ss trip points fell to 21 and 17 ps.

## Results

Detector bench (`signoff sim ... detector`, work tree of 2026-12-22, schematic, matched devices):

| Figure | tt | ss | ff |
|---|---|---|---|
| trip_up_ps | 30.6 | 33.7 | 23.1 |
| trip_down_ps | 28.9 | 31.3 | 23.1 |
| cpu_s | 156 | 173 | 166 |

Both trip points lie within 23 to 34 ps, a spread of 1.46 times for the rising one and 1.36 times for the falling one. The model bench's detector runs (`signoff sim ... model`, same work tree) sweep from an operating point instead of a supply ramp:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_trip_up_ps | 30.6 | 33.7 | 23.1 |
| lock_trip_down_ps | 28.9 | 28.9 | 23.1 |
| window_delay_ps | 102 | 173 | 86 |
| detector_delay_ps | 19.6 | 21.2 | 17.5 |
| lock_us | 2.58 | 2.70 | 2.52 |
| cpu_s | 291 | 297 | 352 |

At ss the falling trip point lies at about 30.0 ps. A probe at that lead sets in the model bench and stays clear in the detector bench, so the two brackets give 28.9 and 31.3 ps.

With Nbusycap drawn at 8 fins, the planted fault, the detector bench gives trip_down 12.8, 17.2 and 8.4 ps at tt, ss and ff (147 to 154 CPU s a corner).

The crossings, from `python3 benches/detector.py --corner NAME` on the same work tree:

| Crossing | trip_up_ps | trip_down_ps |
|---|---|---|
| ss_hot | 31.2 | 29.0 |
| ff_cold | 26.7 | 26.7 |
| ff_hot_low | 25.1 | 25.1 |
| ss_fast_rc | 19.7 | 17.3 |
| ff_slow_rc | 36.6 | 41.0 |

Process, supply and temperature crossings stay inside 20 to 40 ps. The two crossings that set the passives against the transistors do not, because Rbusy still follows rscale while the gate now offsets the device speed.

Mismatch moves the trip points by several picoseconds. The fine probe at tt with the offset run's draws on every transistor of the receivers, detector, pump and bias (seeds 1 to 4, 113 to 130 CPU s a run) gave these brackets, against the design before this change on the same seeds:

| Seed | up / down, now | up / down, before |
|---|---|---|
| 1 | 32-34 / 34-36 | 30-32 / 32-34 |
| 2 | 30-32 / 34-36 | 30-32 / 30-32 |
| 3 | 22-24 / 22-24 | 24-26 / 22-24 |
| 4 | 34-36 / 32-34 | 34-36 / 30-32 |

Both designs spread over about 12 ps across the four seeds, and the falling trip point now sits up to 4 ps later.

## Open points

- No seed run of the trip point was made at ss or ff, where the mismatch adds to the corner's own offset.
- A period-referenced ramp would remove Rbusy and with it the two passive crossings, but it needs a current that is larger at ss than at ff, and a bias that settles within the two cycles that the model bench allows after its operating point.
