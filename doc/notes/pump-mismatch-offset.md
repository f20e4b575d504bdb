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

## Pump current over the loop bench's seeds

The loop bench scales each seed's pump gain from the offset run (code 30, every transistor of the receivers, detector, pump and bias drawn) to the trim code, and its seed bandwidth rows take the lowest and highest. With the pump above, the gain spread 14.0%, 17.7% and 12.4% sigma at tt, ss and ff, and the seed bandwidths ran from 6.36 to 15.57 MHz over the corners.

### Where the spread came from

We split it with an operating-point deck of the pump and bias alone (lines held at vcm, UP or DN asserted, the plate at the amplifier's balance) over the same 20 draws, drawing one group of devices at a time. At tt the source current spread 11.5% and the sink current 19.2%. By group, as sigma of the mean of the up cell's source and sink currents:

| Group | Share at tt |
|---|---|
| bias cell (ibcp) | 4.6% |
| code reference and legs | 2.1% |
| source units and their reference (NPus, NPds, NPref) | 6.3% |
| sink chain (NPmir, Nref, Nus, Nds and their cascodes) | 7.7% |
| charge-balance pair and tail | 1.4% |
| shifters, replica and line switches | 0.8% |
| common-mode amplifier | 0.8% |

At ss ibcp alone spread 5.6%. The offset run's gain follows the sink current more than the source current (a fit over the 20 seeds weighs them about 0.7 and 0.3 at ss), because the charge-balance loop has no time to trim the sinks within the run's few cycles. The sink chain carries three banks in series (NPmir, Nref, Nus), and two of them had only 4 units. The two 16-fin cascodes (NPmirc, Nrep) were single devices and together spread the sink current by 4.9% at ss.

At ss the sinks are also short of drain voltage. The NMOS switch holds tnu at the shifted CML high less its VGS, 0.095 V at ss and -40 C, which left a sink unit about 0.06 V. A seed whose replica level (hirep) came out 27 mV low pushed Nref near the triode region, vbn rose 36 mV, and every sink of that part ran 28 to 42% high (seed 4, on the cell of attempt 1 below). The line itself is not the limit on this side, since at the bottom line (0.21 V at ss) the switch is still saturated.

### Attempts

Each attempt ran the offset run over seeds 1 to 20 at code 30 on two workers, as the loop bench does, in development runs on the work tree of 2026-12-22 (schematic, every device drawn). CPU is that of the script and its ngspice runs, on a shared machine.

| Attempt | Corner | Icp mean | Icp sigma | Lowest and highest seed | Worst offset | CPU |
|---|---|---|---|---|---|---|
| pump and bias before | tt | 21.01 µA | 14.0% | 14.16 (seed 2), 26.13 µA (seed 1) | +7.96 ps (seed 4) | 186 s |
| | ss | 15.62 µA | 17.7% | 9.68 (seed 2), 20.81 µA (seed 4) | +14.00 ps (seed 4) | 290 s |
| | ff | 29.51 µA | 12.4% | 20.72 (seed 2), 36.53 µA (seed 1) | +8.20 ps (seed 4) | 168 s |
| 1: degeneration doubled on the source side, sinks 1.5 times, NPref 16 units, NPmir 7 and Nref 8 units, cascodes as 4 units, NMOS switches 32 fins, bias source banks 15 kohm | tt | 21.94 µA | 8.8% | 18.53, 25.52 µA | +7.60 ps | 176 s |
| | ss | 16.21 µA | 11.7% | 13.00, 20.92 µA | +12.48 ps | 248 s |
| | ff | 30.73 µA | 8.7% | 26.39, 36.21 µA | +7.91 ps | 168 s |
| 2: attempt 1 with the NMOS switches back at 16 fins | ss | 15.88 µA | 14.0% | 12.23, 22.29 µA | +14.07 ps | 176 s |
| | ff | 28.91 µA | 8.6% | 24.04, 33.84 µA | +7.84 ps | 165 s |
| 3: attempt 1 with 16 two-fin sink units a cell | ss | 16.16 µA | 11.9% | 13.15, 21.39 µA | +13.43 ps | 205 s |
| | ff | 30.63 µA | 8.3% | 26.66, 35.07 µA | +8.90 ps | 167 s |
| 4: attempt 1 with the four shifter followers and the replica follower as three one-fin units each | tt | 21.98 µA | 8.8% | 18.60 (seed 2), 25.64 µA (seed 1) | +10.30 ps (seed 20) | 182 s |
| | ss | 16.12 µA | 10.1% | 13.01 (seed 2), 19.18 µA (seed 16) | +11.63 ps (seed 20) | 175 s |
| | ff | 30.77 µA | 8.7% | 26.48 (seed 2), 36.11 µA (seed 1) | +10.38 ps (seed 20) | 173 s |

Every seed of every run has a zero-charge offset. Two diagnostic runs of attempt 1 at ss located the rest: with the 19 shifter, replica and switch devices matched the spread fell to 10.3% (226 s), and with the whole pump and bias matched it was 2.9%, the detector's and receivers' own share (182 s).

- Attempt 1 took the spread down by about a third at every corner. Doubling the source-side drop (to about 70 mV at code 30 at ss) still leaves a source 0.1 V at a 0.46 V line, and the current sourced into the top line at ss is 1.3% below its value at vcm (1.0% before). At 20 kohm on the bias banks the OTA could not pull vpass low enough at ss, and vres fell 10 mV below vcm, so the banks have 15 kohm.
- The 32-fin NMOS switches lift tnu by 19 mV at ss. Without them (attempt 2) the ss spread went back to 14.0%. They also raise the offset run's gain by 4 to 6% against the DC current, which lifts the mean at every corner.
- Twice the sink units (attempt 3) cost 16 transistors and gained nothing at ss, because the worst sink errors come from the levels that set the sinks' drain voltage, not from the units. It was not kept.
- Splitting the followers (attempt 4) averages the offsets that set the shifted levels and hirep, and with them the sinks' drain voltage. It took ss from 11.7 to 10.1% and the worst offset at ss from 12.5 to 11.6 ps. At tt and ff the worst offset rose to about 10.3 ps (seed 20, which is now the worst part). It is kept.

The kept pump has 223 transistors against 192, and the offset run's deck 514 against 483. Its ngspice time did not change beyond the spread between runs on this shared machine (above).

### Kept design

| Check | tt | ss | ff | Before (sign-off run of commit b60d3e5) |
|---|---|---|---|---|
| cm bench, settled mean less vcm | -7.80 mV | -8.99 mV | +2.39 mV | -5.3, -4.0, +0.3 mV |
| cm bench, recovery from 50 mV above and below | 91, 79 ns | 146, 124 ns | 49, 46 ns | 89, 81; 137, 134; 49, 51 ns |
| cm bench, drift of the settled mean | +0.01 mV/µs | -1.03 mV/µs | -0.88 mV/µs | -0.09, -0.48, -0.10 mV/µs |
| cm bench CPU | 203 s | 198 s | 215 s | |
| start-up bench, bias_started and ring_started | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| start-up bench, ibcp sigma over 20 seeds | 3.76% | 2.51% | 3.58% | 5.07%, 4.83% (tt, ss) |
| start-up bench CPU | 111 s | 99 s | 113 s | |
| detector bench, trip points | 30.6, 28.9 ps | 45.0, 39.0 ps | 19.8, 21.5 ps | unchanged |
| detector bench CPU | 164 s | 164 s | 170 s | |

The cm figures come from `signoff sim signoff/bafra.toml cm` with its three runs on two workers, and the start-up and detector figures from `signoff sim` of those benches, all on the work tree of 2026-12-22 (schematic). The settled common mode moved 2 to 5 mV further below vcm at tt and ss and now has about 1 mV in hand at ss.

The loop bench at ss (`signoff sim signoff/bafra.toml loop --corner ss` on the same work tree, schematic, 1040 CPU s) gives seed bandwidths of 8.24 to 11.79 MHz (6.36 to 12.88 before) and a least seed margin of 64.6 degrees. Every seed works, the worst part is now seed 20 (+11.63 ps, +11.61 ps with the common-mode loop matched), and it locks with 13.21 ps of static phase error. Its settling run ends with the lines' mean 26.6 mV from vcm and drifting by -0.09 mV/µs. The loop's power is 2.39 mW against 1.85 mW, but that follows the new worst part and its band (21), because the pump and bias alone draw 132.3 µW at ss with UP asserted against 133.2 µW before (191.2 and 192.8 µW at tt). The loop bench was not run at tt or ff.

The planted fault of the code leg for bit 4 still applies to the new cell, since its lines did not move, and the model bench with it (`signoff sim signoff/bafra.toml model` in a scratch copy with the fault applied) gives bandwidth_low 0.084, 0.015 and 4.31 MHz at tt, ss and ff (337, 386 and 326 CPU s).

The spread is still above the 7% aimed at, and it is not the only limit on the seed bandwidth rows. Scaled from the sign-off run's seed bandwidths by each seed's gain (bandwidth goes roughly as the gain to the power 0.93 between that run's lowest and highest seeds), the mean seed at ff sits near 13 MHz, so the highest of 20 seeds stays below 14 MHz only with a spread under about 4%. The gain of the offset run per unit of ibcp is 13% higher at ff than at ss, so this is a matter of centring the corners as much as of the spread. The remaining spread lies in the sink chain's drain voltage at ss, the bias cell (3.9% at tt and 4.2% at ss by the operating-point deck) and the code legs (2.1%).

## Still to do

- Give the sinks more drain voltage at ss, by a higher shifted high level for the NMOS switches or switches driven by their own shifters, so that their units can take more degeneration.
- Drive the line switches with more than the CML swing, with separate shifters for the PMOS and NMOS pairs, so that an off switch passes well under a thousandth.
- Make the detector's latches survive mismatch (see the note on the detector latches), because the offset run with every device drawn mostly fails there.

Runs: `bafra.offset.offset_run` at tt with `ramp=True` and the device list cut to the pump (`n.xpump.*`), seeds 1 to 20, once for each row of the first table. The op figures come from a one-cell operating-point deck. The runs of the section on the loop bench's seeds are named there.
