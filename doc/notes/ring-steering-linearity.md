# Ring: steering linearity over the lock reach

The calibration admits a lock anywhere from 1/16 of the forced span above the -0.2 V frequency (plus the 15/1024 reserve) up to the +0.2 V frequency less 15/1024, and it sets the pump current from the average gain between the forced settings. The loop bandwidth follows the local gain at the lock point, so the local gain over that reach should stay within about 0.8 to 1.25 of the average.

## Cause of the S

The ring's frequency follows the logarithm of the cross-coupled tail current, not the current itself. Over dV = -0.2 to +0.2 V in band 16 at tt, the frequency moves by -0.40 to -0.50 GHz for each factor of e in the cross line's current, while that current runs from 48 to 6 µA (diode equivalent, from a DC sweep of the ring bias cell on the bias block). At ss it is -0.31 to -0.36 GHz down to 4 µA, below which the ring stops speeding up.

The old steering pair moved the cross line's current in a straight line with dV and cut off near -0.2 V. A straight current into a logarithm gives a gain that grows as the current falls, so the band was steepest near +0.2 V, where the cross current is a few µA, and flat below -0.1 V, where the pair was cut off. A more linear pair makes this worse, not better (attempt 1).

## Design

The pair now sets the cross line's source voltage instead of its current, so the cross current goes as the exponential of a voltage that moves in a line with dV.

- The pair's cross side (Nsteer_b, 0.125 of the band current from Nsource_b) drives cross_source, which goes to vss through Rcross and one switched leg a band bit. The resistance goes as 1/band current (15 units of 60 kΩ at band 0), so the swing of cross_source is about the same in every band (78 mV over dV = ±0.2 V in band 16 at tt).
- The cross diodes (3 units of 56 fins) sit on cross_source and carry a fixed 0.025 of the band current from Nsource_cross. The cell tails see V(cross_source) more gate drive than the diodes, so their current goes as exp(V(cross_source)/nVt).
- The pair's switching side (Nsource_a, 0.25 of the band current) still feeds the switching line, with Nfixed cut from 13 to 8 units. The degeneration goes as 1/band current (base 21.4 kΩ, legs 235 kΩ/2^k), so the pair stays linear over ±0.2 V in every band.
- The base of Rcross is 15 units, not 11, because band 0's diodes run deeper in subthreshold. With 11 the cross share at dV = -0.25 V was 0.59 in band 0 against 0.40 in band 31 at tt.

nVt and the swing of cross_source both go roughly with absolute temperature, so the exponent range changes little from corner to corner.

## Figures

Development runs of the ring shape testbench (`python3 -m bafra.devbench run ring_shape --corner CORNER`) on the work tree of 2026-12-22, schematic, before the change (commit 7f26d0c) and after it, one band a corner, nine points from -0.2 to +0.2 V. The reach ends and gains come from a not-a-knot spline through the nine points with the sequencer's reserves of 15/1024. Shares are of the span between -0.2 and +0.2 V. The ratios give the local gain over the forced average at the reach's low end, at dV = 0 and at its high end, then the extremes over the whole reach.

| Circuit | Corner | Band | Shares at -0.2, -0.15 ... +0.2 V | Span | Reach (V) | Low, 0, high | Over reach | cpu_s |
|---|---|---|---|---|---|---|---|---|
| before | tt | 16 | 0, .017, .059, .128, .224, .355, .534, .759, 1 | 1.258 | -0.055 to +0.185 | 0.63, 0.89, 1.93 | 0.63 to 1.94 | 573 |
| before | ss | 27 | 0, .003, .023, .079, .172, .315, .543, .828, 1 | 1.256 | -0.025 to +0.172 | 0.74, 0.90, 1.55 | 0.74 to 2.34 | 534 |
| before | ff | 7 | 0, .064, .146, .246, .362, .496, .648, .817, 1 | 1.176 | -0.100 to +0.174 | 0.73, 1.00, 1.46 | 0.73 to 1.46 | 602 |
| before | tt | 6 | 0, .036, .101, .195, .313, .455, .621, .805, 1 | 1.355 | -0.098 to +0.186 | 0.65, 1.04, 1.57 | 0.65 to 1.57 | 508 |
| attempt 2 | tt | 16 | 0, .086, .189, .313, .454, .606, .754, .888, 1 | 1.264 | -0.133 to +0.168 | 0.80, 1.19, 0.93 | 0.80 to 1.22 | 513 |
| attempt 2 | ss | 27 | 0, .095, .198, .316, .457, .614, .769, .900, 1 | 1.260 | -0.137 to +0.163 | 0.80, 1.21, 0.87 | 0.80 to 1.28 | 486 |
| attempt 2 | ff | 7 | 0, .097, .206, .329, .462, .601, .742, .877, 1 | 1.221 | -0.134 to +0.167 | 0.86, 1.10, 1.01 | 0.86 to 1.13 | 521 |
| attempt 2 | tt | 6 | 0, .120, .258, .406, .554, .691, .813, .916, 1 | 1.411 | -0.158 to +0.169 | 1.02, 1.15, 0.69 | 0.69 to 1.20 | 486 |

Band 16 runs from 3.468 to 4.383 GHz at tt (3.429 to 4.314 before), band 27 from 3.493 to 4.402 GHz at ss and band 7 from 3.652 to 4.458 GHz at ff.

Band 6 at tt is the band that N = 6 calibrates to. Its rows come from the same deck set to band 6 (runs of ngspice on the deck that the testbench prepares, the before row with the ring bias netlist of commit 7f26d0c). Its low end is now straight, but its top flattens (0.69 of the average at the reach's high end) and it spans 1.41. In the low bands the cross current at +0.2 V falls to where the ring stops speeding up. Attempt 3 would raise it there, at the cost of more cross share in band 0 at -0.25 V.

The ring still oscillates at the low edge, where the cross share is highest. In the same testbench with its run lengthened from 11.3 to 19 ns for the slow band, band 0 at ss runs at 0.705 GHz at dV = -0.25 V and 0.798 GHz at -0.2 V (0.799 and 0.807 GHz before, 226 and 223 cpu_s), and band 31 at ss at 3.829 and 3.771 GHz at -0.25 and -0.3 V (102 cpu_s). From DC sweeps, the cross share at -0.25 V is 0.36 to 0.38 at tt, 0.42 to 0.45 at ss and 0.32 to 0.35 at ff over bands 0, 16 and 31, against 0.34 to 0.39 before.

## Attempts

Each attempt was first estimated from DC sweeps of the ring bias cell and the measured frequency against the cross line's voltage of the old circuit.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | Both steering sources at 20 fins, Nfixed at 10 units, degeneration x1.4 | Estimate only (not run as a transient): 0.60, 0.86 and 1.94 at tt, span 1.214, because a straighter cross current only moves the steep part to where the current is smallest | no |
| 2 | The pair sets the cross diodes' source, as described above | Figures above. The estimate gave 0.88, 1.19 and 0.87 at tt and span 1.255, close to the run | no, see below |
| 3 | Attempt 2 with Rcross's base at 13 units and the degeneration's base at 7 units of 200 kΩ | Estimate only: 0.67 at the high end of band 6 at tt, against 0.59 estimated (0.69 run) for attempt 2; band 16 at tt 0.83, 1.17, 0.91; ss 0.84 to 1.31 over the reach. Too small a gain to run | no |

## Oscillator bench

`signoff sim signoff/bafra.toml vco --corner tt` on the work tree of 2026-12-22, schematic, against the sign-off run of commit f3b0409:

| Figure | This circuit | f3b0409 |
|---|---|---|
| fmin_ghz | 1.134 | 1.167 |
| fmax_ghz | 6.780 | 6.855 |
| overlap_pct | 16.39 (band 30) | 16.49 (band 30) |
| trim_code_min, trim_code_max | 13.56, 20.32 | 15.54, 20.44 |
| span over ±0.25 V, bands 0, 6, 16, 31 | 49.5, 40.0, 27.1, 18.7% | 34.4, 35.2, 26.8, 18.8% |
| cm_rejection_db | 27.0 | 19.0 |
| cpu_s | 717 | 713 |

Every band oscillates at both edges. The low bands span more than before because their degeneration now goes as 1/band current like the rest.

## Line noise

.noise of the ring bias cell on the bias block at dV = 0 (tt band 16, ss band 27, ff band 7), in nV/√Hz at 1 MHz. The weighted sum is 1.34·v(switch) - 0.96·v(cross), the lines' mean impulse sensitivities of the note on ring bias line noise, and stands for the frequency noise that the lines give together. This is an estimate from DC and .noise runs, not the model bench.

| Corner | Switch, before / now | Cross, before / now | Weighted sum, before / now |
|---|---|---|---|
| tt | 15.3 / 16.6 | 11.2 / 25.4 | 12.8 / 12.1 |
| ss | 18.0 / 19.3 | 11.8 / 24.0 | 15.0 / 11.2 |
| ff | 12.9 / 13.9 | 10.6 / 25.8 | 11.4 / 14.7 |

The cross line is 6 to 8 dB noisier, because its diodes carry only 0.025 of the band current and the pair's noise reaches it through Rcross. Most of that noise is shared with the switching line, whose effect on the frequency has the opposite sign, so the sum falls at tt and ss and rises by 2.2 dB at ff. For 1% more ibring the sum moves by -0.02, 0.13 and -0.18 mV at tt, ss and ff, against 0.44 mV at every corner before, so ibring's noise now largely cancels.

## Costs and open points

- Transistors: 83 in the ring bias cell against 82 (one source and five leg switches added, five Nfixed units removed). Its line, pair and cross sources draw 0.6 of the band current against 0.5, 27 µA more in band 16 at tt.
- The jitter row is not checked. From the weighted sums above, the lines' noise rises by about 2 dB at ff, where the estimate was 2.58 ps against 4 ps, and falls at ss.
- The band ends' drift between -40 and 125 C, and so the drift reserve of 15/1024, have not been measured on this circuit.
- Mismatch has not been run. The cell tails follow the diodes through the same exponential as before, and Nsource_cross (4 fins) now sets the scale of the cross current.

## Model bench on this circuit

`signoff sim signoff/bafra.toml model` at each corner, on the work tree of 2026-12-22 with this ring bias cell and the bandwidth taken over the admitted reach (the note on the loop bandwidth at the ring's local gain), schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| bw over the reach, N = 6 to 10 | 7.22 to 11.99 MHz (6.34 to 19.06 before) | 6.09 to 11.74 MHz (6.49 to 14.06) | not given |
| pm_min | 65.9 deg | 64.6 deg | not given |
| jitter_ps | 3.27 (2.82 before) | 2.97 (2.99) | not given |
| cpu_s | 618 | 683 | |

The ff run stopped in its impulse-sensitivity run, whose kick phases left 0.21 of the ring's cycle uncovered with the new waveform. The local gain now falls toward both ends of the reach instead of rising toward the top, and ss misses bandwidth_low at the top of N = 6 (band 15, 0.52 of the calibrated point's local gain). The trim's centre and the band-to-band shape would have to follow the new curve.

The circuit is not taken in this landing. Before it can be, the impulse-sensitivity kicks must cover its waveform at ff, the trim must be centred on its curve, the ring drift testbench must give its band-end drift (the drift reserve and the logic bench's parameter sets follow from it), the quad bench must run on it, and the jitter at tt, 0.45 ps higher, must be weighed against the stretch row. The schematic is not in the product, and the description above is enough to redraw it.
