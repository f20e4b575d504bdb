# Detector: flops stop clearing under mismatch

The offset run draws a 15 mV sigma threshold offset on every transistor of the receivers, detector, pump and bias, and looks for the zero crossing of the pump charge over seeds 1 to 20. A seed works when the charge rises with the feedback lag, crosses zero within 200 ps and the pump sources with UP held.

## Flops with resistor loads

The flop latches are loaded by resistors alone (12.5 kohm in the master, 6.25 kohm in the slave). The load bias is a replica of one master half (the same resistor, a 7 kohm stack resistor and four 1-fin tail units), and its error amplifier drives the gates of every flop tail (vtail) so that the replica sits 0.25 V below VDD. The swing is then the tail current times the resistor, with no active load to carry an offset, and the replica loop holds its level over the corners. The flop tails stay split into four units each. The offset run now draws 405 transistors instead of 414, because the four load PMOS of each flop and the replica PMOS are gone.

The reset driver's pull-up is a 3-fin slvt PMOS, so the clear gates are lifted close to the rail from the 0.35 to 0.45 V floor of reset_n. The receiver loads are 6 kohm, which gives a 0.3 V clock swing at the 50 uA tail.

## How the failures were found

Failing seeds were re-run with the offsets cut to one block, then to one device, and the flop, reset and clock nodes written out. The mechanisms were:

- A load PMOS on vbp with its own offset unbalances the two master levels, and the clear cannot flip the stronger state (seed 9, Nmloadn alone). This is why the vbp loads were removed.
- With resistor loads the swing follows the tail current. A single 4-fin master tail moves it by about 45% (seed 9, UP master tail alone halved its swing). This is why the tails are units.
- With the replica setting vtail, the replica's own offsets set a common swing for both flops. In seed 10 both flop swings fell to about 0.18 V, so UP and DN reached a lower level at the decode, the reset pulse peaked at 0.37 V for 30 ps, and the UP master was not cleared. With the replica's offsets alone the part works, so it is the low common swing added to the flops' own offsets that breaks it. The stronger reset pull-up recovers it.
- In seed 17 the reference receiver swung only 0.19 V, so its low level was 0.52 V. Right after a clear both master outputs are low, the hold pair pulls mhold down, and the clock pair device on mhold falls into triode. The arm device, whose gate is clkn at 0.52 V, then takes the tail current and sets the master again in the same cycle. The 6 kohm receiver loads recover it.
- In seed 19 the reset settles at a static 0.29 V with reset_n at 0.43 V. Both flops are half cleared, which raises the floor of the decode stack, and the single driver inverter sits at its own threshold. The reset loop is a negative feedback loop with a stable middle point, and nothing in it regenerates.

## Attempts

| Change | Seeds working at tt | Worst working offset |
|---|---|---|
| Flops with PMOS loads on vbp (before) | 3 | -46.7 ps |
| Resistors beside the PMOS loads, wider clears | 8 | 47.2 ps |
| Tails split into units | 10 | -164.4 ps |
| Resistor loads alone, replica sets vtail | 16 | -19.8 ps |
| Slvt reset pull-up, 6 kohm receiver loads | 20, seed 19 at -197.2 ps with 0.00 uA | -19.1 ps without seed 19 |

The first three rows are the earlier runs of this note. The last two rows were run from a supply ramp, because at tt the fourth row's run from the operating point stopped with "timestep too small" in one seed. In the fourth row seed 8 stopped with the same error at 4.4 ns on node ref, which ends the whole offset run. In the fifth row all 20 seeds completed.

A trial with two more inverters after the reset driver (1 and 2 fins, lvt), meant to remove the stable middle point of the reset loop, was run on a copy of the built netlist and not kept. In the offset run from the operating point (the loop bench's own, reading the pump current from the charge slope) it left seed 19 failing at tt, changed the failing seeds at ss from 10, 13, 15, 18 and 19 to 12, 13, 17 and 19, and kept every seed working at ff (worst -30.2 ps against -28.3 ps). The detector bench gave trip points of 29.0 and 28.9 ps at tt, 43.0 and 39.0 ps at ss and 21.6 and 23.1 ps at ff, so the reset's extra delay moved the window very little. The ss seeds that it breaks were not probed.

## Results

Offset run of the last row at tt (seeds 1 to 20, every transistor of the receivers, detector, pump and bias drawn, supply ramp):

| Seed | Offset (ps) | Icp (uA) | Seed | Offset (ps) | Icp (uA) |
|---|---|---|---|---|---|
| 1 | 6.31 | 21.77 | 11 | 1.33 | 19.45 |
| 2 | 1.70 | 12.00 | 12 | 2.04 | 16.98 |
| 3 | -19.07 | 18.85 | 13 | 2.52 | 15.56 |
| 4 | 9.56 | 19.38 | 14 | -1.66 | 15.78 |
| 5 | 9.00 | 19.34 | 15 | -3.89 | 21.05 |
| 6 | 8.80 | 17.20 | 16 | -6.89 | 20.94 |
| 7 | -6.44 | 20.44 | 17 | 3.21 | 14.32 |
| 8 | 2.40 | 15.31 | 18 | -4.44 | 14.98 |
| 9 | 6.95 | 17.00 | 19 | -197.21 | 0.00 |
| 10 | -12.17 | 15.49 | 20 | 6.82 | 18.23 |

Seed 19 passes the offset run's test only by its margins (an offset inside 200 ps and a pump current of 4 nA, which is above zero). It is the stuck reset described above, and it must be read as a failing part. Without it the 19 seeds give a mean of +0.3 ps and a sigma of 7.6 ps, worst -19.1 ps (seed 3). The offset run took 1117 CPU seconds at tt from the supply ramp.

The same run at ss (supply ramp, 1099 CPU seconds) is much weaker:

| Seed | Offset (ps) | Icp (uA) | Seed | Offset (ps) | Icp (uA) |
|---|---|---|---|---|---|
| 1 | fails | 9.20 | 11 | -0.88 | 14.23 |
| 2 | -5.91 | 5.79 | 12 | 170.89 | 9.89 |
| 3 | -12.16 | 5.85 | 13 | -197.24 | 0.06 |
| 4 | 20.63 | 15.29 | 14 | fails | 25.28 |
| 5 | 8.74 | 16.00 | 15 | -7.60 | 16.50 |
| 6 | 9.71 | 12.89 | 16 | fails | 10.28 |
| 7 | -8.81 | 19.07 | 17 | fails | -0.02 |
| 8 | 6.01 | 7.52 | 18 | 75.66 | 0.06 |
| 9 | 13.10 | 12.23 | 19 | 161.09 | 1.78 |
| 10 | fails | 0.15 | 20 | fails | 2.61 |

Six seeds fail the test (1, 10, 14, 16, 17 and 20), and four more pass it only with a pump current near zero or a charge slope near zero (12, 13, 18 and 19). About half of the parts are therefore sound at ss, against 9 of 20 in the last sign-off run. The failing seeds at ss were not probed. The pump current of the sound seeds also runs from 5.8 to 19.1 uA.

At ff (supply ramp, 1087 CPU seconds) all 20 seeds work with a real pump current (18.3 to 29.6 uA). Their offsets have a mean of -0.4 ps and a sigma of 9.8 ps, worst -27.8 ps (seed 3), and seed 19 sits at +3.3 ps.

## Trip points

Window trip points from the detector bench (`python3 benches/detector.py --corner tt|ss|ff`, matched devices, 2 ps steps) with the last row's design:

| Corner | trip_up_ps | trip_down_ps | Before this work | CPU (s) |
|---|---|---|---|---|
| tt | 30.6 | 28.9 | 29.0 / 26.8 | 323 |
| ss | 45.0 | 39.0 | 43.0 / 36.8 | 307 |
| ff | 21.6 | 23.1 | 19.8 / 21.5 | 387 |

The rising trip point at ss is 5 ps above the 40 ps limit, and every other figure is inside 20 to 40 ps. The up trip point moves by a factor of 2.08 from ff to ss, more than the factor of 2 the window allows, so no value of Rbusy can centre it. The extra spread is on the side where UP is set first, where busy is released only as Nupfirst lifts the decode node uplow, a source follower that is slow at ss. That path must be made faster at ss without moving ff, for example by releasing busy from UP directly as it is from DN. No trial of it was run.

## What still failed

The reset that rested half way, the master set again after a clear and the receivers' dependence on the vbn diode were removed later (`doc/notes/pfd-reset-through-latch.md`). Every offset-run seed now works at tt, ss and ff.

## Runs

- Probes of seeds 8, 10, 17 and 19 at tt with the offsets cut to the detector, to the replica alone, to the receivers, and to the pump and bias block, from a supply ramp.
- Trials of the reset pull-up and the receiver loads in copies of the built netlists on seeds 1, 3, 8, 10, 17 and 19 at tt, before the change went into the schematics. A trial with the receiver tail split into five units changed nothing in seeds 17 and 19 and was dropped.
- Offset runs of the last row at tt, ss and ff, and the detector bench at tt, ss and ff.
- Not run: the crossings, and the whole-loop run of the loop bench.
