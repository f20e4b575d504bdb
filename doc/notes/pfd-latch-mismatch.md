# Detector: flops stop clearing under mismatch

With a 15 mV sigma threshold offset on every transistor of the receivers, detector, pump and bias, the offset run at tt gives a usable zero crossing of the pump charge in only 3 of seeds 1 to 20 (5, 11 and 18, at -16.2, -46.7 and +8.3 ps). In the other 17 the charge does not rise with the feedback lag, or crosses zero hundreds of picoseconds out, or the pump does not source with UP held. Most of them carry a steady differential current of several microamperes, flat against the lag, so one flop stays set through the whole run. The first pump and the unit pump of the pump mismatch note fail in the same way, so the pump is not the cause. The matched part (seed 0) gives -0.9 ps.

Seed 9 shows the mechanism. DN never cleared, so the pump sank 17 µA from vcp for the whole cycle and UP pulses only rode on top of it. With the same seed applied to one block at a time, only the DN flop's own offsets broke it, and of those only the master load Nmloadn (-20.3 mV) was needed. With that single device offset the DN flop still sets, but the reset does not flip its master back.

The master is a CML latch whose PMOS loads are biased on vbp by the replica loop, at the same weak-inversion density as the tails. One load's offset changes its current by about 45%, so the two outputs of the latch no longer sit at the same levels and one state is much stronger than the other. The 1-fin clear (38 µA against the 20 µA master) then cannot move the latch far enough in the 50 ps reset for it to regenerate into the cleared state.

## First attempt: load resistors and stronger clears

Each PMOS load now has a resistor beside it that carries most of the on-side current (16 kohm in the master, 8 kohm in the slave, and 16 kohm beside the replica PMOS in the load bias). The master clear went from 1 to 2 fins and the slave clear from 2 to 3 fins. With matched devices the detector bench at tt gives trip points of 29.0 and 26.8 ps, the same as before, so the reset and window timing did not move.

The offset run at tt (seeds 1 to 20, every device drawn, supply ramp) then worked in 8 of 20 seeds. The probes of seed 9 with only the detector's offsets drawn showed that a stuck flop was no longer the failure. Both flops still toggled, but the master swings had collapsed to 0.08 V (UP) and 0.17 V (DN) against 0.245 V matched, so the slave outputs never fully switched the pump. With resistor loads the swing follows the tail current, and the master tail was one 4-fin device at 5 uA a fin, whose 15 mV offset moves its current by about 45%. The UP master tail's offset alone (-33 mV) halved that master's swing to 0.125 V, though the part still worked with only that device drawn.

## Second attempt: tails built from units

The master tail, the slave tail and the replica tail in the load bias are now four separate instances each (1, 2 and 1 fins), so their offsets average and the tail current spread halves. Each flop gains six instances and the load bias three.

The offset run at tt then worked in 10 of 20 seeds. Seeds 3 and 18 recovered, and no working seed failed. The working seeds still carry offsets out to -164 ps, and the pump current with UP held ranges from 8 to 35 uA over them.

| Seed | Works (1st) | Offset (ps) | Icp (uA) | Works (2nd) | Offset (ps) | Icp (uA) |
|---|---|---|---|---|---|---|
| 1 | yes | 47.16 | 19.22 | yes | 37.40 | 21.14 |
| 2 | no | - | -2.06 | no | - | -0.77 |
| 3 | no | - | -13.51 | yes | -99.87 | 20.29 |
| 4 | yes | 11.08 | 14.10 | yes | 11.54 | 14.13 |
| 5 | no | - | -0.24 | no | - | -0.57 |
| 6 | no | - | -7.35 | no | - | -0.05 |
| 7 | yes | -20.24 | 32.89 | yes | -18.29 | 32.48 |
| 8 | yes | -3.00 | 36.10 | yes | -2.55 | 33.53 |
| 9 | no | - | 0.03 | no | - | 0.43 |
| 10 | no | - | 11.85 | no | - | -0.64 |
| 11 | no | - | -3.01 | no | - | -0.20 |
| 12 | yes | -40.67 | 5.92 | yes | -100.35 | 8.11 |
| 13 | no | - | 0.29 | no | - | 0.00 |
| 14 | no | - | -0.40 | no | - | -0.09 |
| 15 | yes | -7.43 | 16.43 | yes | -7.12 | 16.37 |
| 16 | no | - | -0.08 | no | - | -0.07 |
| 17 | no | - | -0.07 | no | - | -0.08 |
| 18 | no | - | 2.62 | yes | -164.39 | 11.86 |
| 19 | yes | -2.96 | 36.28 | yes | -4.18 | 34.54 |
| 20 | yes | 17.90 | 22.65 | yes | 15.36 | 22.76 |

Summary of the second attempt over its working seeds: mean -33.2 ps, sigma 65.1 ps, worst -164.4 ps (seed 18). Over all 20 seeds the pump current averages 10.7 uA with a 121% sigma, because the failing seeds read near zero.

## What still fails

Seed 9 with only the detector's offsets drawn still fails after the second attempt. Its master swings are 0.13 V (UP) and 0.10 V (DN) against 0.245 V for matched devices, while vbp sits at 0.354 V against 0.412 V. We read this as the replica loop's own offsets (its tail, PMOS and error amplifier) driving vbp lower, so the PMOS in every flop load carries more of the tail current and the resistor less. No run isolated the replica's devices, but the trial below, which has no vbp loads, recovers this seed. The on-side level is set by the difference between the tail current and the PMOS current, and by hand estimate a 20% PMOS share with a replica error of a few microamperes removes half the swing. A replica loop that trims a current source beside the resistor therefore cannot hold the level, whatever the resistor share.

The next step is to remove the vbp loads from the flops and let resistors alone set the swing (about 12.5 kohm in the master and 6.25 kohm in the slave for 0.25 V), so that the level follows only the unit tails. The load bias would then have no use in the flops, and the busy node would need its own check. A trial of that step was run on a hand-edited copy of the flop netlist, not in the schematic: the four vbp load PMOS removed, 12.5 kohm master and 6.25 kohm slave resistors, the unit tails kept. Over the ten seeds that failed the second attempt (2, 5, 6, 9, 10, 11, 13, 14, 16, 17) it recovered six, with offsets of 16.2, 0.4, -119.0, -17.1, 14.6 and -7.3 ps (seeds 6, 9, 10, 11, 13, 16). Seeds 2, 5, 14 and 17 still fail. Neither the ten seeds that already worked nor the trip points were run with it, so it is not yet in the schematic.

A second look at the clock pairs (8 and 16 fins each, one instance) is needed once the levels hold, because an offset there shifts the current steering at the crossing.

## Trip points

The window trip points of the second attempt come from `python3 benches/detector.py --corner tt|ss|ff`:

| Corner | trip_up_ps | trip_down_ps | Before the change |
|---|---|---|---|
| tt | 29.0 | 26.8 | 29.0 / 26.8 |
| ss | 41.0 | 36.8 | 39.0 / 34.9 |
| ff | 21.5 | 23.0 | 21.5 / 23.0 |

The rising trip point at ss is now 1 ps above the 40 ps limit. The reset and window cells were not changed, so the 2 ps shift comes from the new flop loads. Its path inside the flops was not examined, and the window timing must be re-balanced once the load scheme is final.

## Runs

- Before the change: `bafra.offset.offset_run` at tt, seeds 0 to 20, every device drawn, once with the first pump and once with the unit pump (3 of 20 working). The first pump's deck for seed 9 with the offsets cut to one block at a time, then to the eight master devices of the DN flop, then to Nmloadn alone.
- First and second attempts: `bafra.offset.offset_run(..., list(range(1, 21)), ramp=True)` at tt with every transistor of receivers, detector, pump and bias drawn, and the detector bench at tt. Seed 9 was re-run with only the detector's offsets drawn, with the flop and bias nodes written out.
- Trial without the vbp loads: the same offset run at tt over the ten failing seeds, with the edited flop netlist in place of the built one.
- Not run: the offset run at ss and ff, and the crossings.
