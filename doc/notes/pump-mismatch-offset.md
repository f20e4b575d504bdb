# Pump: static offset and pump current under mismatch

The offset run (`bafra/offset.py`) gives every transistor its own seeded threshold offset of 15 mV sigma and finds, for each seed, the detector input offset at which the pump delivers no net charge in a reference cycle. The pump lines are tied together and held by the filter's capacitors, and the pump runs at code 30. To see the pump's own share we ran it at tt with offsets on the pump's transistors only and every other block matched. Every figure here is from the schematic, seeds 1 to 20.

| Pump | Transistors | Offset sigma | Worst offset | Icp mean | Icp sigma | Seeds with no zero crossing |
|---|---|---|---|---|---|---|
| first cut, single 32-fin sources and sinks, CMFB injectors on the lines | 59 | 57 ps | 221 ps | 23.9 µA | 62% | 1 (seed 11) |
| sources, sinks and their references as 4-fin units with 16 kΩ each | 100 | 48 ps | 156 ps | 19.7 µA | 36% | 1 (seed 11) |
| the same, with the 16 CMFB devices left matched | 100 (84 drawn) | 54 ps | 214 ps | 19.7 µA | 36% | 1 (seed 11) |
| the same, with the common mode set through the sinks | 88 | 28 ps | 98 ps | 19.2 µA | 40% | 0 |
| code reference and legs as degenerated 1-fin units, shifter tails degenerated alike | 158 | 5.9 ps | 15.9 ps | 18.3 µA | 12% | 0 |

The specification allows 15 ps of static phase error. With the unit code legs the pump alone gives a mean of 0.8 ps and a worst seed (seed 4) of 15.9 ps, just over it, where the pump before gave 98 ps (seed 9). The last row starts the lines at VDD/2. An earlier run of the same pump without that start gave 49 ps and 173 ps, because this pump sets the line common mode only while it switches, and the lines started wherever leakage put them. The fourth row took 306 CPU seconds for 20 seeds and the last row 720 s, because the pump holds 70 more transistors.

## What sets the offset

We split each seed's charge at zero offset into the idle current between pulses and the charge of the pulses themselves.

- The CMFB injectors and fixed sinks are four single weak-inversion devices on the lines, and we expected their mismatch to leave a large steady differential current. Leaving the 16 CMFB devices matched did not lower the spread (third row), so they are not the main cause. The common mode is now set through the sinks anyway (below), which takes every common-mode device off the lines and 12 devices out of the pump.
- The off line switches still leak. Each switch pair is driven by the shifted CML swing of 0.24 V, so an off switch passes roughly a thousandth of the source current, and its 15 mV offset changes that by half. In the run without the line start, idle currents of -45 to +51 nA remained (seeds 20 and 2), worth up to 7 ps, and seed 9 drew -0.53 µA between pulses. We have not found the device behind seed 9, which is still the worst seed.
- In the same run the charge of the UP and DN pulses at zero offset differed by up to 0.45 fC (seed 2). By our estimate the level shifters and switch pairs add about 34 mV sigma of offset to each pair against its 0.24 V of drive, which moves the steering point of both edges of a pulse by a few picoseconds. The unit sources reduce the current error of the overlap to about 8% sigma, which is now the smaller part.
- Icp is set by the code legs, Nbias and the leg switches, which are still single weak-inversion instances and enter Icp in full. Icp spread from 10 to 33 µA over the seeds, and the offset in picoseconds grows as Icp falls.

## Changes made

- The four sources and sinks, the source reference (NPref) and the sink reference chain (NPmir, Nref) are built from 4-fin and 7- to 8-fin units at the old current density, each with its own degeneration resistor of about 40 mV at code 30. A unit's current error falls from 45% to about 20%, and eight units bring a source or sink to about 7.6%. The references carry the same degeneration, so the mirror ratios hold at every corner.
- The line injectors, their cascodes, the fixed sinks and the two sensing pairs (16 devices) are replaced by a PMOS pair that compares the line mean, read through two 100 MΩ resistors, with vcm. Its tail is a quarter of Icp from two source units, and the vcm side feeds the sink reference. The sink reference copies seven eighths of Icp, so the pair adds back about an eighth at balance and can move every sink by about ±12%. The common mode is then corrected only while the sinks switch, exactly where the source and sink currents differ. Note that between pulses nothing holds it, so a deck must start the lines near VDD/2 (the loop deck's .ic does), and the filter's preset sets it during calibration. In lock, with a 50 ps overlap in each 2.5 ns cycle, the correction is at most about 45 nA, so a 50 mV common-mode error takes of the order of 15 µs to clear (an estimate, not run).

At tt, code 30, with the lines forced 0.25 V apart, the pump sources 17.7 µA and sinks 17.6 µA (op run of the pump cell with 10 µA into ibcp). At code 63 it gives 33.9 and 34.3 µA at tt and 27.5 and 23.9 µA at ss, against 36.0 and 37.5 µA and 28.7 and 28.5 µA for the first pump, so the degeneration costs 6 to 9% of the top of the range at tt and 16% on the sink side at ss. The 100 MΩ resistors pass 1.25 nA at 0.25 V, which is a systematic offset of about 0.2 ps.

The loop bench at tt (matched devices, with this pump and the resistor-charged window) still locks: phase error 0.78 ps, spur -92.8 dBc, 2.37 mW, frequency error 32 ppm, band 11 and code 31. It took 2357 CPU seconds on a shared machine, against 1334 s for the first loop run alone. The loop deck now holds 453 transistors against 424.

## Unit code reference

The code legs, the reference that takes ibcp and the tails of the level shifters and the replica all hang on one gate line, so they must be degenerated together. The reference is now 16 one-fin units in parallel and leg k is 2^k of the same units, each with 160 kΩ to ground (0.1 V at the 0.625 µA unit current). In weak inversion a 15 mV offset then moves a unit by about 11% instead of 45%. At code 30 the legs hold 30 units against 16 in the reference, so the leg ratio should spread by about 3.5%. The five 16-fin tails (Nsb1 to Nsb4, Nsbr) keep one instance each with 10 kΩ, the same 0.1 V at 10 µA, so they stay at 10 µA on the raised gate line. Their own offsets fall to about 11% as well, which also steadies the shifted switch drive.

The lift follower and its bias (Nlift, Nliftb) are removed and the reference units are diode-connected on ibcp. The degeneration raises ibcp to the leg drain level by itself (0.34 V on ibcp against 0.34 V on the largest leg at tt), and ibcp falls from 0.50 to 0.37 V at ss, which leaves the bias block's ibcp source 0.29 V instead of 0.17 V.

| Corner | ibcp | Code 30, source / sink | Code 63, source / sink |
|---|---|---|---|
| tt | 0.341 V | 18.6 / 18.5 µA | 37.0 / 37.4 µA |
| ss | 0.373 V | 15.4 / 15.0 µA | 31.1 / 24.7 µA |
| ff | 0.296 V | 23.8 / 24.2 µA | 46.2 / 49.1 µA |

These are operating points of the pump cell alone with the lines forced to VDD/2, UP asserted and 10 µA/rscale into ibcp. At ss ibcp is 8.3 µA, so code 63 is nominally 32.8 µA there and 34 µA cannot be reached at ss with this reference. The sink side at ss (24.7 µA) is still short, as it was before (23.9 µA), because the sink reference runs out of headroom at code 63.

The pump testbench at tt (`make dev BENCH=pump_tb CORNER=tt`, matched devices) gives a code sweep within 1% of code x ibcp/16 up to code 32 and 37.0 / 37.4 µA at code 63. A 50 ps UP pulse at code 30 delivers 0.92 fC differentially, a 50 ps overlap of UP and DN 0.3 aC, and the lock-like power at code 30 is 124 µW. The common-mode step of the same run moves only from -50 to -48.5 mV in 300 ns, so its 5 mV and 1 mV settling measurements fail and the bench reports a failure. That agrees with the 15 µs estimate above for correction through the overlap alone. We did not rerun the pump before this change on the testbench to confirm it failed the same way. The testbench took over 25 CPU minutes, and its ss and ff runs were not made.

With the legs averaged, the offset run gives an Icp spread of 12%, with seed 2 lowest at 11.9 µA. The remaining spread should come mostly from the source and sink mirrors (NPref against NPus, and the NPmir, Nref and Nus chain), whose units drop only 40 mV at code 30 and leave about 20% a unit. Two sums of eight such units differ by about 10%, which is the size of what is left. The seed 9 idle current of the earlier runs no longer shows as a large offset (5.7 ps), which points to one of the single vbr devices (a shifter tail or a leg) as its cause, but we did not isolate the device.

## Still to do

- Raise the degeneration of the source and sink units and their references, or split them further, to bring Icp from 12% to the 3% asked. The source unit has 0.12 V left at a 0.46 V line at ss, so more degeneration must come with a lower line common mode or more fins per unit.
- Drive the line switches with more than the CML swing, with separate shifters for the PMOS and NMOS pairs, so that an off switch passes well under a thousandth.
- Make the detector's latches survive mismatch (see the note on the detector latches), because the offset run with every device drawn mostly fails there.

Runs: `bafra.offset.offset_run` at tt with `ramp=True` and the device list cut to the pump (`n.xpump.*`), seeds 1 to 20, once for each row of the first table. The op figures come from a one-cell operating-point deck. Nothing here was run at ss or ff with mismatch, and the loop bench was not rerun with the unit code legs.
