# Ring drift over temperature and supply

The calibration picks a band once and keeps it, so the ring must stay within reach of the target while the die warms or cools and the supply moves. The loop can only pull the ring back with dV, so the reach check keeps a reserve at each end of the band: at the low end for a ring that runs faster after calibration, and at the high end for one that runs slower. Each reserve must cover the largest move of its band end from any temperature and supply of the specification's range (-40 to 125 C, 0.665 to 0.735 V) to any other, at every band that the calibration can pick. We measured these moves with the ring fed by its own bias block, because the ring's drift with temperature depends on how ibring moves.

The low end of a band rises by up to 19.8% (ff band 0) and the high end falls by up to 12.0% (ss band 31). Both are set by heating from -40 to 125 C. Cooling widens every band, and the supply alone moves any point by at most 2.7%.

## Testbench

The ring drift testbench (`python3 -m bafra.devbench run ring_drift --corner tt`, and ss and ff) holds the circuit below. The corner sets the models and the passives, and the deck sets the temperature and supply of each point itself.

- The ring with its four quadrature buffers and four tap buffers and their loads, as in the oscillator. The divider is left out, and the first tap buffer drives 2 fF like the other three, the load the oscillator gives in place of the divider's clock input. The quadrature outputs drive 10 fF, as in the vco bench.
- The bias block with pd low. ibring reaches the ring's bias cell through a 0 V meter, and ibcp ends in the 30 kΩ that stands in for the pump's reference input in the vco bench.
- vcp and vcn sit at the bias block's vcm plus and minus dV/2, and the band bits come from the supply through 200 Ω.
- Each point runs the operating point at its own temperature and supply and then a transient at a 2 ps step, with the ring started from a fixed .ic. The bias core is only hinted by .nodeset, so every point starts from the bias block's true operating point. The frequency is counted over six cycles of p1 - n1 from its first rising crossing after 3 ns, and each run lasts 3 ns and ten cycles of the slowest point of its band so far.
- A point whose crossings are not found prints FAIL. devbench fails a run on that, on any error line (a failed .meas prints one) and on a log that does not reach its end.

The start from the .ic leaves the buffers' self-biased inputs off their running point for a few nanoseconds. In a 40 ns development run at tt (band 6, 25 C, 0.7 V, dV = 0) the period was 0.09% short of its settled value after 2.2 ns and 0.015% after 4.5 ns, and a 1 ps step moved the frequency by 0.01% against 2 ps. Both errors are common to every point of a band, so they barely enter the drift figures.

At the corner's own temperature and supply and dV = 0 the frequencies agree with the model bench's oscillator runs, which hold the divider, within 0.16% (tt band 7: 2.3491 against 2.3481 GHz, tt band 16: 3.6415 against 3.6358, ss band 14: 2.3523 against 2.3505, ff band 8: 3.9769 against 3.9762; sign-off run of commit b60d3e5 at tt, development runs on the work tree of 2026-12-21 at ss and ff).

## Bands

The search counts the ring at dV = 0, so it picks the band whose frequency there lies nearest N x 400 MHz. From the measured frequencies at dV = 0, the lowest band picked for N = 6 anywhere in the range is the one picked at 125 C, and the highest for N = 10 is the one picked at -40 C. The picks at the corner's own temperature and supply also take the model bench's frequencies of tt band 8 and ss band 15, which were not run here:

| Corner | N = 6 at the corner's own temperature and supply | N = 10 at the same | Lowest band picked in the range | Highest band picked in the range | Bands measured |
|---|---|---|---|---|---|
| tt | 7 | 18 | 6 | 19 | 5, 6, 7, 16, 17, 18, 19, 20 |
| ss | 14 | 30 | 13 | 30 | 11, 12, 13, 14, 27, 28, 29, 30, 31 |
| ff | 1 | 8 | 1 | 9 | 0, 1, 7, 8, 9, 10, 11 |

Every corner's list holds the band below its lowest band and the band above its highest. It also holds the bands that the logic's parameter sets pointed to before they followed the ring's shape (tt 5, 6, 16 and 17, ss 11, 12, 27 and 28, ff 0, 7 and 8). Those sets put each band's middle at the mean of its ends at -0.25 and +0.25 V, 2 to 11% above the ring's frequency at dV = 0, so they pointed one to three bands low.

## Runs

All runs are on the schematic, on the work tree of 2026-12-22. The deck in the work tree holds every band above. The runs of tt and ff were made with the lists before tt band 20 and ff bands 10 and 11 were added, and those three bands were run after them from the same deck with the list cut to the one band. The runs at dV = -0.25 and +0.25 V are the same deck with the lists cut to two bands of each corner (tt 5 and 19, ss 11 and 31, ff 0 and 9) and dV set to -0.25 and +0.25 V.

| Corner | Bands | dV (V) | Points | CPU time |
|---|---|---|---|---|
| tt | 5, 6, 7, 16, 17, 18, 19 | -0.2, 0, +0.2 | 189 | 7232 s |
| tt | 20 | -0.2, 0, +0.2 | 27 | 849 s |
| tt | 5, 19 | -0.25, +0.25 | 36 | 1316 s |
| ss | 11 to 14, 27 to 31 | -0.2, 0, +0.2 | 243 | 8794 s |
| ss | 11, 31 | -0.25, +0.25 | 36 | 1291 s |
| ff | 0, 1, 7, 8, 9 | -0.2, 0, +0.2 | 135 | 5423 s |
| ff | 10 | -0.2, 0, +0.2 | 27 | 888 s |
| ff | 11 | -0.2, 0, +0.2 | 27 | 876 s |
| ff | 0, 9 | -0.25, +0.25 | 36 | 1467 s |

Every point of every run printed a frequency, and every run reached its end. The 756 points took 28136 CPU s, one ngspice thread a run, three at a time. At ff and -40 C every operating point was found, so no run needed a start from a supply ramp.

## Bias current

ibring in µA at 0.7 V, with its range over 0.665 to 0.735 V:

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 32.5 (32.1 to 32.9) | 41.2 (40.7 to 41.7) | 54.6 (53.3 to 55.5) |
| ss | 27.1 (26.8 to 27.5) | 34.4 (34.0 to 34.8) | 45.4 (44.3 to 46.2) |
| ff | 40.8 (40.3 to 41.4) | 51.8 (51.1 to 52.4) | 68.5 (66.9 to 69.7) |

ibring rises by about 1.7 times from -40 to 125 C at every corner. The ring speeds up with it, and the steering of dV compresses the band when hot: at tt band 6 the ratio of the frequencies at +0.2 and -0.2 V falls from 1.48 at -40 C to 1.35 at 25 C and 1.19 at 125 C. On an ideal 40 µA and with capacitors for the buffers, the earlier deck moved the ring by +1.18% from 25 to 125 C (tt band 12, dV = 0).

## Drift

Moves of the frequency at fixed dV, in %. Heating and cooling are given over the three supplies, each held through the drift. The supply columns are given over the three temperatures, each held. The largest rise and fall are taken over every start and end of the nine points of temperature and supply.

| Corner | Band | dV (V) | Heated, -40 to 125 C | Cooled, 125 to -40 C | 0.735 to 0.665 V | 0.665 to 0.735 V | Largest rise | Largest fall |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | -0.2 | +13.7 to +14.5 | -12.7 to -12.0 | -1.2 to -0.5 | +0.5 to +1.2 | +15.1 | -13.1 |
| tt | 5 | +0.0 | +6.5 to +7.4 | -6.9 to -6.1 | -1.3 to -0.5 | +0.5 to +1.4 | +7.9 | -7.3 |
| tt | 5 | +0.2 | -9.2 to -7.6 | +8.2 to +10.2 | -1.5 to +0.3 | -0.2 to +1.5 | +10.2 | -9.2 |
| tt | 6 | -0.2 | +12.9 to +13.7 | -12.1 to -11.4 | -1.3 to -0.5 | +0.5 to +1.3 | +14.3 | -12.5 |
| tt | 6 | +0.0 | +6.3 to +7.2 | -6.7 to -5.9 | -1.4 to -0.6 | +0.6 to +1.4 | +7.8 | -7.2 |
| tt | 6 | +0.2 | -9.5 to -7.9 | +8.6 to +10.5 | -1.6 to +0.1 | -0.1 to +1.6 | +10.5 | -9.5 |
| tt | 7 | -0.2 | +12.3 to +13.0 | -11.5 to -10.9 | -1.3 to -0.6 | +0.6 to +1.3 | +13.7 | -12.1 |
| tt | 7 | +0.0 | +6.1 to +7.0 | -6.6 to -5.8 | -1.4 to -0.6 | +0.6 to +1.4 | +7.6 | -7.1 |
| tt | 7 | +0.2 | -9.8 to -8.3 | +9.0 to +10.8 | -1.6 to 0.0 | 0.0 to +1.7 | +10.9 | -9.8 |
| tt | 16 | -0.2 | +7.5 to +8.0 | -7.4 to -7.0 | -1.7 to -1.2 | +1.2 to +1.7 | +9.3 | -8.5 |
| tt | 16 | +0.0 | +4.6 to +5.4 | -5.1 to -4.4 | -1.7 to -0.9 | +0.9 to +1.7 | +6.4 | -6.0 |
| tt | 16 | +0.2 | -10.2 to -9.0 | +9.9 to +11.4 | -2.1 to -0.5 | +0.5 to +2.2 | +12.3 | -10.9 |
| tt | 17 | -0.2 | +7.2 to +7.7 | -7.1 to -6.7 | -1.7 to -1.2 | +1.2 to +1.7 | +9.0 | -8.3 |
| tt | 17 | +0.0 | +4.4 to +5.2 | -5.0 to -4.2 | -1.7 to -1.0 | +1.0 to +1.8 | +6.2 | -5.9 |
| tt | 17 | +0.2 | -10.3 to -9.1 | +10.0 to +11.5 | -2.2 to -0.5 | +0.6 to +2.2 | +12.4 | -11.0 |
| tt | 18 | -0.2 | +6.8 to +7.3 | -6.8 to -6.4 | -1.7 to -1.3 | +1.3 to +1.7 | +8.7 | -8.0 |
| tt | 18 | +0.0 | +4.2 to +5.0 | -4.8 to -4.0 | -1.8 to -1.0 | +1.0 to +1.8 | +6.1 | -5.7 |
| tt | 18 | +0.2 | -10.3 to -9.0 | +9.9 to +11.4 | -2.2 to -0.6 | +0.6 to +2.3 | +12.4 | -11.0 |
| tt | 19 | -0.2 | +6.5 to +6.9 | -6.5 to -6.1 | -1.7 to -1.3 | +1.3 to +1.8 | +8.4 | -7.7 |
| tt | 19 | +0.0 | +4.0 to +4.8 | -4.6 to -3.9 | -1.8 to -1.0 | +1.0 to +1.8 | +5.9 | -5.6 |
| tt | 19 | +0.2 | -10.3 to -9.1 | +10.0 to +11.5 | -2.3 to -0.6 | +0.6 to +2.3 | +12.5 | -11.1 |
| tt | 20 | -0.2 | +6.1 to +6.6 | -6.2 to -5.8 | -1.8 to -1.3 | +1.4 to +1.8 | +8.1 | -7.5 |
| tt | 20 | +0.0 | +3.8 to +4.6 | -4.4 to -3.7 | -1.8 to -1.1 | +1.1 to +1.9 | +5.8 | -5.5 |
| tt | 20 | +0.2 | -10.3 to -9.1 | +10.0 to +11.5 | -2.3 to -0.7 | +0.7 to +2.3 | +12.5 | -11.1 |
| ss | 11 | -0.2 | +8.8 to +9.5 | -8.6 to -8.1 | -1.4 to -0.9 | +0.9 to +1.5 | +10.4 | -9.4 |
| ss | 11 | +0.0 | +4.6 to +5.6 | -5.3 to -4.4 | -1.6 to -0.7 | +0.7 to +1.6 | +6.3 | -5.9 |
| ss | 11 | +0.2 | -10.8 to -9.3 | +10.3 to +12.1 | -2.0 to -0.4 | +0.4 to +2.1 | +12.6 | -11.2 |
| ss | 12 | -0.2 | +8.3 to +8.9 | -8.2 to -7.7 | -1.5 to -1.0 | +1.0 to +1.5 | +10.0 | -9.1 |
| ss | 12 | +0.0 | +4.5 to +5.4 | -5.1 to -4.3 | -1.6 to -0.7 | +0.7 to +1.6 | +6.2 | -5.8 |
| ss | 12 | +0.2 | -10.8 to -9.4 | +10.3 to +12.1 | -2.1 to -0.4 | +0.4 to +2.1 | +12.7 | -11.2 |
| ss | 13 | -0.2 | +7.9 to +8.5 | -7.8 to -7.3 | -1.6 to -1.0 | +1.0 to +1.6 | +9.6 | -8.8 |
| ss | 13 | +0.0 | +4.3 to +5.2 | -5.0 to -4.1 | -1.6 to -0.8 | +0.8 to +1.7 | +6.1 | -5.7 |
| ss | 13 | +0.2 | -10.8 to -9.4 | +10.4 to +12.2 | -2.2 to -0.5 | +0.5 to +2.2 | +12.8 | -11.4 |
| ss | 14 | -0.2 | +7.4 to +8.0 | -7.4 to -6.9 | -1.6 to -1.1 | +1.1 to +1.6 | +9.2 | -8.4 |
| ss | 14 | +0.0 | +4.1 to +5.1 | -4.8 to -4.0 | -1.7 to -0.8 | +0.8 to +1.7 | +5.9 | -5.6 |
| ss | 14 | +0.2 | -10.8 to -9.4 | +10.4 to +12.1 | -2.2 to -0.5 | +0.5 to +2.2 | +12.9 | -11.4 |
| ss | 27 | -0.2 | +3.6 to +4.2 | -4.0 to -3.5 | -2.0 to -1.5 | +1.5 to +2.0 | +5.7 | -5.4 |
| ss | 27 | +0.0 | +2.0 to +2.9 | -2.8 to -2.0 | -2.1 to -1.2 | +1.2 to +2.1 | +4.2 | -4.0 |
| ss | 27 | +0.2 | -10.9 to -9.6 | +10.6 to +12.3 | -2.6 to -1.0 | +1.0 to +2.7 | +13.6 | -11.9 |
| ss | 28 | -0.2 | +3.4 to +4.0 | -3.8 to -3.3 | -2.0 to -1.5 | +1.5 to +2.0 | +5.5 | -5.2 |
| ss | 28 | +0.0 | +1.9 to +2.8 | -2.7 to -1.9 | -2.1 to -1.2 | +1.3 to +2.2 | +4.1 | -3.9 |
| ss | 28 | +0.2 | -10.9 to -9.6 | +10.6 to +12.2 | -2.6 to -1.1 | +1.1 to +2.7 | +13.5 | -11.9 |
| ss | 29 | -0.2 | +3.2 to +3.8 | -3.6 to -3.1 | -2.0 to -1.5 | +1.5 to +2.0 | +5.3 | -5.1 |
| ss | 29 | +0.0 | +1.7 to +2.6 | -2.6 to -1.7 | -2.1 to -1.3 | +1.3 to +2.2 | +4.0 | -3.8 |
| ss | 29 | +0.2 | -10.9 to -9.6 | +10.6 to +12.3 | -2.6 to -1.1 | +1.1 to +2.7 | +13.6 | -12.0 |
| ss | 30 | -0.2 | +3.0 to +3.6 | -3.5 to -2.9 | -2.0 to -1.5 | +1.5 to +2.1 | +5.2 | -4.9 |
| ss | 30 | +0.0 | +1.6 to +2.5 | -2.5 to -1.6 | -2.1 to -1.3 | +1.3 to +2.2 | +3.8 | -3.7 |
| ss | 30 | +0.2 | -10.9 to -9.6 | +10.6 to +12.2 | -2.6 to -1.1 | +1.1 to +2.7 | +13.6 | -11.9 |
| ss | 31 | -0.2 | +2.9 to +3.4 | -3.3 to -2.8 | -2.0 to -1.5 | +1.5 to +2.1 | +5.0 | -4.7 |
| ss | 31 | +0.0 | +1.5 to +2.4 | -2.3 to -1.4 | -2.2 to -1.3 | +1.3 to +2.2 | +3.7 | -3.6 |
| ss | 31 | +0.2 | -10.9 to -9.6 | +10.6 to +12.3 | -2.6 to -1.2 | +1.2 to +2.7 | +13.6 | -12.0 |
| ff | 0 | -0.2 | +18.1 to +19.1 | -16.0 to -15.3 | -1.5 to -0.6 | +0.6 to +1.5 | +19.8 | -16.6 |
| ff | 0 | +0.0 | +8.3 to +9.3 | -8.5 to -7.7 | -1.4 to -0.3 | +0.3 to +1.4 | +9.8 | -8.9 |
| ff | 0 | +0.2 | -4.2 to -2.4 | +2.5 to +4.4 | -1.2 to +0.7 | -0.7 to +1.2 | +4.9 | -4.7 |
| ff | 1 | -0.2 | +17.4 to +18.3 | -15.5 to -14.8 | -1.3 to -0.5 | +0.5 to +1.4 | +18.9 | -15.9 |
| ff | 1 | +0.0 | +7.9 to +8.8 | -8.1 to -7.3 | -1.3 to -0.4 | +0.4 to +1.3 | +9.3 | -8.5 |
| ff | 1 | +0.2 | -6.0 to -4.1 | +4.3 to +6.4 | -1.3 to +0.7 | -0.7 to +1.3 | +6.4 | -6.0 |
| ff | 7 | -0.2 | +12.7 to +13.4 | -11.8 to -11.2 | -1.3 to -0.7 | +0.7 to +1.3 | +14.2 | -12.4 |
| ff | 7 | +0.0 | +6.4 to +7.3 | -6.8 to -6.1 | -1.4 to -0.6 | +0.6 to +1.4 | +8.0 | -7.4 |
| ff | 7 | +0.2 | -9.6 to -8.2 | +8.9 to +10.6 | -1.5 to 0.0 | 0.0 to +1.6 | +10.7 | -9.6 |
| ff | 8 | -0.2 | +11.9 to +12.6 | -11.2 to -10.6 | -1.4 to -0.7 | +0.8 to +1.4 | +13.5 | -11.9 |
| ff | 8 | +0.0 | +6.3 to +7.1 | -6.6 to -5.9 | -1.5 to -0.7 | +0.7 to +1.5 | +7.8 | -7.3 |
| ff | 8 | +0.2 | -9.7 to -8.4 | +9.1 to +10.8 | -1.6 to -0.1 | +0.1 to +1.6 | +10.9 | -9.8 |
| ff | 9 | -0.2 | +11.3 to +12.0 | -10.7 to -10.2 | -1.4 to -0.8 | +0.8 to +1.4 | +12.9 | -11.4 |
| ff | 9 | +0.0 | +6.1 to +6.9 | -6.5 to -5.7 | -1.5 to -0.7 | +0.7 to +1.5 | +7.7 | -7.1 |
| ff | 9 | +0.2 | -9.9 to -8.6 | +9.4 to +11.0 | -1.7 to -0.1 | +0.1 to +1.7 | +11.2 | -10.1 |
| ff | 10 | -0.2 | +10.7 to +11.3 | -10.1 to -9.6 | -1.4 to -0.9 | +0.9 to +1.5 | +12.3 | -10.9 |
| ff | 10 | +0.0 | +5.9 to +6.7 | -6.3 to -5.6 | -1.5 to -0.7 | +0.7 to +1.5 | +7.5 | -7.0 |
| ff | 10 | +0.2 | -9.9 to -8.7 | +9.5 to +11.0 | -1.7 to -0.2 | +0.2 to +1.7 | +11.4 | -10.2 |
| ff | 11 | -0.2 | +10.2 to +10.7 | -9.7 to -9.2 | -1.4 to -1.0 | +1.0 to +1.5 | +11.8 | -10.5 |
| ff | 11 | +0.0 | +5.7 to +6.5 | -6.1 to -5.4 | -1.5 to -0.8 | +0.8 to +1.5 | +7.3 | -6.8 |
| ff | 11 | +0.2 | -10.0 to -8.8 | +9.6 to +11.1 | -1.8 to -0.2 | +0.2 to +1.8 | +11.6 | -10.4 |

- At dV = -0.2 V and 0 the largest rise is always from -40 C at 0.665 V to 125 C at 0.735 V, and the largest fall the way back.
- At dV = +0.2 V the largest fall is from -40 C at 0.735 V to 125 C at 0.665 V, and the largest rise the way back. The low bands of tt and ff fall most from -40 C at 0.665 or 0.7 V instead (tt bands 5 to 7, ff bands 1 and 7), because a cold supply moves their high end little or the other way.
- At ff band 0 and dV = +0.2 V the frequency is lowest at 25 C (2.531, 2.426 and 2.449 GHz at 0.7 V), so its largest fall (-4.7%) runs from -40 C at 0.665 V to 25 C at 0.735 V. With only three temperatures run, a larger move between them cannot be ruled out at such a point.

At dV = -0.25 and +0.25 V the band ends that set the reserves move by much the same as at -0.2 and +0.2 V. The high end of the lowest bands falls further there (tt band 5, ff band 0), but no further than the high end of the highest bands:

| Corner | Band | Largest rise of the low end, -0.2 V | The same, -0.25 V | Largest fall of the high end, +0.2 V | The same, +0.25 V |
|---|---|---|---|---|---|
| tt | 5 | +15.1% | +14.3% | -9.2% | -10.6% |
| tt | 19 | +8.4% | +8.1% | -11.1% | -10.6% |
| ss | 11 | +10.4% | +10.0% | -11.2% | -11.2% |
| ss | 31 | +5.0% | +4.8% | -12.0% | -11.6% |
| ff | 0 | +19.8% | +19.2% | -4.7% | -7.2% |
| ff | 9 | +12.9% | +12.4% | -10.1% | -10.5% |

## Reserves

The low end's reserve must hold the largest rise of the frequency at the band's low end, and the high end's reserve the largest fall at its high end. Cooling moves both ends outward, so only heating sets them. In 1/1024, before the count of resolution:

| Corner | Low end | Set by | High end | Set by |
|---|---|---|---|---|
| tt | +15.1% (155) | band 5, -40 C at 0.665 V to 125 C at 0.735 V | -11.1% (114) | bands 19 and 20, -40 C at 0.735 V to 125 C at 0.665 V |
| ss | +10.4% (107) | band 11, the same | -12.0% (123) | band 31, the same |
| ff | +19.8% (204) | band 0, the same | -10.4% (107) | band 11, the same |
| every corner | +19.8% (204) | ff band 0 | -12.0% (123) | ss band 31 |

The bands outside the range set most of these. Over the bands the search picks alone the low end rises by up to 14.3% at tt (band 6), 9.6% at ss (band 13) and 18.9% at ff (band 1), and the high end falls by up to 11.1% (tt band 19), 12.0% (ss band 29, -11.96%) and 10.1% (ff band 9). At dV = -0.25 and +0.25 V the worst figures are +19.2% (ff band 0) and -11.6% (ss band 31).

No band can keep reserves of this size. A band passes the reach check with both only where its frequency at +0.2 V exceeds that at -0.2 V by a ratio of (1 + 0.198)/(1 - 0.120) = 1.36. The measured ratio is 1.23 to 1.49 at -40 C, 1.17 to 1.37 at 25 C and 1.07 to 1.20 at 125 C. The check would refuse every band calibrated at 125 C, every band but tt band 5 calibrated at 25 C, and the high bands of tt and ss even at -40 C. Each corner's own reserves still need a ratio of 1.25 to 1.34, more than any band reaches at 125 C.

## Band shape

Shares of the span between dV = -0.25 and +0.25 V, at the corner's own temperature and supply, from the ring shape testbench. It runs the same circuit over dV = -0.25 to +0.25 V at the corner's own temperature and supply and at the lowest and highest band that the earlier parameter sets pointed to (schematic, work tree of 2026-12-22):

| Corner | Band | -0.2 V | -0.1 V | 0 | +0.1 V | +0.2 V |
|---|---|---|---|---|---|---|
| tt | 6 | 0.010 | 0.095 | 0.271 | 0.530 | 0.846 |
| tt | 16 | 0.004 | 0.053 | 0.191 | 0.452 | 0.844 |
| ss | 12 | 0.002 | 0.036 | 0.211 | 0.565 | 0.946 |
| ss | 27 | 0.001 | 0.023 | 0.167 | 0.530 | 0.965 |
| ff | 0 | 0.069 | 0.234 | 0.428 | 0.645 | 0.880 |
| ff | 7 | 0.034 | 0.152 | 0.327 | 0.560 | 0.847 |

The ring tunes far from straight. dV = 0 sits at 17 to 43% of the span, and the gain between dV = -0.05 and +0.05 V lies within 9 to 11% of the gain between the forced settings. From dV = 0 a band reaches 9 to 28% up to +0.2 V and only 4 to 11% down to -0.2 V. Below -0.2 V the ring barely moves: in the drift runs at -0.25 V it lies 0.0 to 1.5% below its frequency at -0.2 V over the whole range. Above +0.2 V it still rises, by 0.7 to 5.4% to +0.25 V.

## Consequences

- A band that holds the target at one temperature extreme can lose it at the other, because its ends move by more than it reaches about dV = 0. The calibration's reserve of 15/1024 at each end is what the widest band steps (ff bands 0 and 1, 10% apart) can spare, and a loop that drifts beyond it calibrates again (note "Logic: a drift reserve that one band cannot give").
- The reach check takes the forced counts at -0.2 and +0.2 V as the band's reach. Extrapolating them to -0.25 V credited the low end with 0.7 to 5.9% it does not have over the range. At the high end the extrapolation lay within 2% of the measured frequency at +0.25 V, and the forced count at +0.2 V leaves 0.7 to 5.4% unused.
- The logic bench's analog side follows these shapes and band-end moves (the parameter sets of the logic bench).

## Not run

- The divider. Its clock input is the 2 fF load of the first tap buffer, and its kickback into that buffer is not in the figures.
- Mismatch, layout, the crossings with passives at the other process's scale, and temperatures between -40, 25 and 125 C.
- dV = -0.25 and +0.25 V at any other band, and any other dV.
- The bands inside each corner's range (tt 8 to 15, ss 15 to 26, ff 2 to 6). Their drift lies between that of the measured bands on either side, judging by how smoothly it changes with the band.
- The same ring on an ideal current at the bias block's 25 C value, which would split the drift between the bias block and the ring.
- Drift while the loop runs. Every point is a static operating point of its temperature and supply.

## Measured frequencies

Ring frequency in GHz at each band, dV, temperature and supply (ring drift runs above). The rows at -0.25 and +0.25 V come from the runs with those dV.

| Corner | Band | dV (V) | -40 C 0.665 V | -40 C 0.700 V | -40 C 0.735 V | 25 C 0.665 V | 25 C 0.700 V | 25 C 0.735 V | 125 C 0.665 V | 125 C 0.700 V | 125 C 0.735 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | -0.2 | 1.7812 | 1.7855 | 1.7896 | 1.8405 | 1.8471 | 1.8536 | 2.0249 | 2.0379 | 2.0495 |
| tt | 5 | +0.0 | 2.0385 | 2.0440 | 2.0491 | 2.0585 | 2.0652 | 2.0712 | 2.1706 | 2.1864 | 2.2001 |
| tt | 5 | +0.2 | 2.6578 | 2.6551 | 2.6512 | 2.5133 | 2.5129 | 2.5116 | 2.4129 | 2.4334 | 2.4494 |
| tt | 6 | -0.2 | 1.9167 | 1.9220 | 1.9271 | 1.9784 | 1.9864 | 1.9941 | 2.1631 | 2.1779 | 2.1911 |
| tt | 6 | +0.0 | 2.1755 | 2.1818 | 2.1876 | 2.1972 | 2.2050 | 2.2120 | 2.3124 | 2.3299 | 2.3451 |
| tt | 6 | +0.2 | 2.8383 | 2.8375 | 2.8351 | 2.6863 | 2.6865 | 2.6855 | 2.5695 | 2.5920 | 2.6101 |
| tt | 7 | -0.2 | 2.0578 | 2.0643 | 2.0704 | 2.1221 | 2.1313 | 2.1402 | 2.3105 | 2.3262 | 2.3400 |
| tt | 7 | +0.0 | 2.3168 | 2.3238 | 2.3303 | 2.3401 | 2.3491 | 2.3571 | 2.4589 | 2.4777 | 2.4939 |
| tt | 7 | +0.2 | 3.0198 | 3.0211 | 3.0202 | 2.8595 | 2.8609 | 2.8610 | 2.7254 | 2.7505 | 2.7707 |
| tt | 16 | -0.2 | 3.3477 | 3.3684 | 3.3881 | 3.4202 | 3.4441 | 3.4669 | 3.5995 | 3.6320 | 3.6601 |
| tt | 16 | +0.0 | 3.5842 | 3.6014 | 3.6174 | 3.6197 | 3.6415 | 3.6613 | 3.7478 | 3.7829 | 3.8127 |
| tt | 16 | +0.2 | 4.5118 | 4.5320 | 4.5472 | 4.3152 | 4.3280 | 4.3367 | 4.0498 | 4.0976 | 4.1374 |
| tt | 17 | -0.2 | 3.4990 | 3.5213 | 3.5426 | 3.5718 | 3.5973 | 3.6215 | 3.7500 | 3.7843 | 3.8139 |
| tt | 17 | +0.0 | 3.7338 | 3.7525 | 3.7698 | 3.7699 | 3.7933 | 3.8146 | 3.8976 | 3.9348 | 3.9662 |
| tt | 17 | +0.2 | 4.6784 | 4.7005 | 4.7175 | 4.4776 | 4.4922 | 4.5023 | 4.1967 | 4.2477 | 4.2904 |
| tt | 18 | -0.2 | 3.6460 | 3.6701 | 3.6930 | 3.7185 | 3.7459 | 3.7719 | 3.8935 | 3.9301 | 3.9616 |
| tt | 18 | +0.0 | 3.8791 | 3.8993 | 3.9180 | 3.9157 | 3.9407 | 3.9635 | 4.0420 | 4.0813 | 4.1145 |
| tt | 18 | +0.2 | 4.8388 | 4.8627 | 4.8814 | 4.6352 | 4.6511 | 4.6622 | 4.3422 | 4.3953 | 4.4401 |
| tt | 19 | -0.2 | 3.7979 | 3.8236 | 3.8481 | 3.8707 | 3.8995 | 3.9270 | 4.0439 | 4.0823 | 4.1154 |
| tt | 19 | +0.0 | 4.0299 | 4.0515 | 4.0716 | 4.0666 | 4.0933 | 4.1176 | 4.1919 | 4.2333 | 4.2682 |
| tt | 19 | +0.2 | 5.0042 | 5.0300 | 5.0504 | 4.7969 | 4.8141 | 4.8267 | 4.4882 | 4.5444 | 4.5919 |
| tt | 20 | -0.2 | 3.9388 | 3.9662 | 3.9923 | 4.0110 | 4.0417 | 4.0709 | 4.1807 | 4.2212 | 4.2562 |
| tt | 20 | +0.0 | 4.1692 | 4.1923 | 4.2138 | 4.2061 | 4.2344 | 4.2602 | 4.3294 | 4.3729 | 4.4096 |
| tt | 20 | +0.2 | 5.1551 | 5.1827 | 5.2046 | 4.9449 | 4.9639 | 4.9775 | 4.6254 | 4.6836 | 4.7331 |
| ss | 11 | -0.2 | 1.8747 | 1.8833 | 1.8914 | 1.9197 | 1.9305 | 1.9407 | 2.0404 | 2.0566 | 2.0703 |
| ss | 11 | +0.0 | 2.0472 | 2.0547 | 2.0615 | 2.0649 | 2.0749 | 2.0840 | 2.1423 | 2.1608 | 2.1762 |
| ss | 11 | +0.2 | 2.6296 | 2.6368 | 2.6416 | 2.5009 | 2.5066 | 2.5101 | 2.3466 | 2.3733 | 2.3954 |
| ss | 12 | -0.2 | 1.9750 | 1.9848 | 1.9940 | 2.0201 | 2.0322 | 2.0437 | 2.1387 | 2.1566 | 2.1718 |
| ss | 12 | +0.0 | 2.1451 | 2.1534 | 2.1611 | 2.1635 | 2.1746 | 2.1846 | 2.2409 | 2.2610 | 2.2777 |
| ss | 12 | +0.2 | 2.7437 | 2.7524 | 2.7584 | 2.6126 | 2.6191 | 2.6233 | 2.4486 | 2.4768 | 2.5004 |
| ss | 13 | -0.2 | 2.0817 | 2.0926 | 2.1030 | 2.1274 | 2.1406 | 2.1532 | 2.2460 | 2.2652 | 2.2814 |
| ss | 13 | +0.0 | 2.2500 | 2.2592 | 2.2677 | 2.2690 | 2.2812 | 2.2922 | 2.3471 | 2.3686 | 2.3864 |
| ss | 13 | +0.2 | 2.8647 | 2.8749 | 2.8823 | 2.7304 | 2.7381 | 2.7432 | 2.5541 | 2.5849 | 2.6105 |
| ss | 14 | -0.2 | 2.1859 | 2.1982 | 2.2097 | 2.2317 | 2.2463 | 2.2601 | 2.3481 | 2.3690 | 2.3868 |
| ss | 14 | +0.0 | 2.3523 | 2.3625 | 2.3718 | 2.3719 | 2.3853 | 2.3973 | 2.4496 | 2.4726 | 2.4918 |
| ss | 14 | +0.2 | 2.9815 | 2.9931 | 3.0016 | 2.8446 | 2.8534 | 2.8593 | 2.6589 | 2.6913 | 2.7184 |
| ss | 27 | -0.2 | 3.5440 | 3.5709 | 3.5965 | 3.5851 | 3.6153 | 3.6440 | 3.6726 | 3.7126 | 3.7471 |
| ss | 27 | +0.0 | 3.6978 | 3.7216 | 3.7437 | 3.7152 | 3.7441 | 3.7703 | 3.7727 | 3.8166 | 3.8534 |
| ss | 27 | +0.2 | 4.4393 | 4.4668 | 4.4899 | 4.2641 | 4.2899 | 4.3088 | 3.9539 | 4.0102 | 4.0595 |
| ss | 28 | -0.2 | 3.6421 | 3.6701 | 3.6967 | 3.6822 | 3.7137 | 3.7435 | 3.7667 | 3.8081 | 3.8438 |
| ss | 28 | +0.0 | 3.7953 | 3.8201 | 3.8432 | 3.8121 | 3.8422 | 3.8694 | 3.8671 | 3.9124 | 3.9506 |
| ss | 28 | +0.2 | 4.5414 | 4.5699 | 4.5938 | 4.3632 | 4.3901 | 4.4101 | 4.0464 | 4.1039 | 4.1544 |
| ss | 29 | -0.2 | 3.7509 | 3.7799 | 3.8074 | 3.7902 | 3.8227 | 3.8535 | 3.8721 | 3.9146 | 3.9514 |
| ss | 29 | +0.0 | 3.9038 | 3.9297 | 3.9537 | 3.9198 | 3.9510 | 3.9793 | 3.9718 | 4.0188 | 4.0584 |
| ss | 29 | +0.2 | 4.6557 | 4.6853 | 4.7102 | 4.4730 | 4.5018 | 4.5231 | 4.1468 | 4.2062 | 4.2585 |
| ss | 30 | -0.2 | 3.8548 | 3.8848 | 3.9134 | 3.8929 | 3.9267 | 3.9587 | 3.9718 | 4.0157 | 4.0538 |
| ss | 30 | +0.0 | 4.0072 | 4.0342 | 4.0592 | 4.0225 | 4.0549 | 4.0843 | 4.0719 | 4.1204 | 4.1613 |
| ss | 30 | +0.2 | 4.7642 | 4.7947 | 4.8205 | 4.5781 | 4.6081 | 4.6303 | 4.2451 | 4.3057 | 4.3592 |
| ss | 31 | -0.2 | 3.9639 | 3.9948 | 4.0243 | 4.0010 | 4.0358 | 4.0687 | 4.0772 | 4.1222 | 4.1613 |
| ss | 31 | +0.0 | 4.1159 | 4.1439 | 4.1700 | 4.1303 | 4.1638 | 4.1943 | 4.1765 | 4.2266 | 4.2690 |
| ss | 31 | +0.2 | 4.8782 | 4.9098 | 4.9366 | 4.6875 | 4.7192 | 4.7428 | 4.3455 | 4.4079 | 4.4631 |
| ff | 0 | -0.2 | 1.7481 | 1.7535 | 1.7590 | 1.8251 | 1.8311 | 1.8369 | 2.0639 | 2.0799 | 2.0949 |
| ff | 0 | +0.0 | 2.0559 | 2.0606 | 2.0649 | 2.0764 | 2.0801 | 2.0834 | 2.2267 | 2.2428 | 2.2574 |
| ff | 0 | +0.2 | 2.5409 | 2.5313 | 2.5229 | 2.4304 | 2.4257 | 2.4211 | 2.4330 | 2.4485 | 2.4623 |
| ff | 1 | -0.2 | 1.9233 | 1.9283 | 1.9332 | 2.0020 | 2.0082 | 2.0144 | 2.2571 | 2.2729 | 2.2876 |
| ff | 1 | +0.0 | 2.2583 | 2.2639 | 2.2692 | 2.2804 | 2.2854 | 2.2898 | 2.4363 | 2.4536 | 2.4689 |
| ff | 1 | +0.2 | 2.8490 | 2.8389 | 2.8297 | 2.7091 | 2.7047 | 2.7002 | 2.6788 | 2.6974 | 2.7127 |
| ff | 7 | -0.2 | 3.1039 | 3.1146 | 3.1248 | 3.2064 | 3.2210 | 3.2351 | 3.4969 | 3.5215 | 3.5433 |
| ff | 7 | +0.0 | 3.4906 | 3.5022 | 3.5130 | 3.5286 | 3.5423 | 3.5547 | 3.7156 | 3.7443 | 3.7691 |
| ff | 7 | +0.2 | 4.5409 | 4.5425 | 4.5411 | 4.2947 | 4.2958 | 4.2951 | 4.1048 | 4.1402 | 4.1691 |
| ff | 8 | -0.2 | 3.3038 | 3.3166 | 3.3287 | 3.4089 | 3.4258 | 3.4421 | 3.6970 | 3.7243 | 3.7485 |
| ff | 8 | +0.0 | 3.6881 | 3.7009 | 3.7128 | 3.7293 | 3.7448 | 3.7587 | 3.9187 | 3.9499 | 3.9769 |
| ff | 8 | +0.2 | 4.7887 | 4.7934 | 4.7943 | 4.5341 | 4.5365 | 4.5367 | 4.3236 | 4.3623 | 4.3934 |
| ff | 9 | -0.2 | 3.5212 | 3.5361 | 3.5503 | 3.6291 | 3.6482 | 3.6665 | 3.9205 | 3.9496 | 3.9750 |
| ff | 9 | +0.0 | 3.9031 | 3.9174 | 3.9305 | 3.9471 | 3.9646 | 3.9803 | 4.1407 | 4.1739 | 4.2025 |
| ff | 9 | +0.2 | 5.0526 | 5.0609 | 5.0646 | 4.7898 | 4.7935 | 4.7947 | 4.5534 | 4.5961 | 4.6305 |
| ff | 10 | -0.2 | 3.7357 | 3.7530 | 3.7694 | 3.8453 | 3.8670 | 3.8877 | 4.1337 | 4.1658 | 4.1939 |
| ff | 10 | +0.0 | 4.1145 | 4.1303 | 4.1448 | 4.1614 | 4.1809 | 4.1985 | 4.3565 | 4.3925 | 4.4234 |
| ff | 10 | +0.2 | 5.3075 | 5.3190 | 5.3255 | 5.0383 | 5.0437 | 5.0462 | 4.7817 | 4.8274 | 4.8644 |
| ff | 11 | -0.2 | 3.9572 | 3.9769 | 3.9956 | 4.0688 | 4.0927 | 4.1155 | 4.3589 | 4.3932 | 4.4228 |
| ff | 11 | +0.0 | 4.3328 | 4.3503 | 4.3663 | 4.3821 | 4.4037 | 4.4233 | 4.5801 | 4.6184 | 4.6510 |
| ff | 11 | +0.2 | 5.5664 | 5.5815 | 5.5909 | 5.2898 | 5.2973 | 5.3014 | 5.0095 | 5.0593 | 5.0998 |
| tt | 5 | -0.25 | 1.7771 | 1.7813 | 1.7853 | 1.8313 | 1.8373 | 1.8432 | 2.0082 | 2.0200 | 2.0306 |
| tt | 5 | +0.25 | 2.7556 | 2.7649 | 2.7708 | 2.6339 | 2.6349 | 2.6338 | 2.4759 | 2.4997 | 2.5194 |
| tt | 19 | -0.25 | 3.7960 | 3.8218 | 3.8464 | 3.8672 | 3.8959 | 3.9233 | 4.0322 | 4.0701 | 4.1028 |
| tt | 19 | +0.25 | 5.0550 | 5.0912 | 5.1241 | 4.9538 | 4.9844 | 5.0078 | 4.5819 | 4.6431 | 4.6968 |
| ss | 11 | -0.25 | 1.8729 | 1.8816 | 1.8897 | 1.9162 | 1.9268 | 1.9370 | 2.0315 | 2.0473 | 2.0605 |
| ss | 11 | +0.25 | 2.6759 | 2.6926 | 2.7073 | 2.6019 | 2.6133 | 2.6209 | 2.4047 | 2.4346 | 2.4603 |
| ss | 31 | -0.25 | 3.9632 | 3.9942 | 4.0238 | 3.9993 | 4.0340 | 4.0670 | 4.0696 | 4.1142 | 4.1531 |
| ss | 31 | +0.25 | 4.9109 | 4.9483 | 4.9820 | 4.8044 | 4.8478 | 4.8826 | 4.4067 | 4.4716 | 4.5306 |
| ff | 0 | -0.25 | 1.7315 | 1.7351 | 1.7386 | 1.7916 | 1.7961 | 1.8007 | 2.0349 | 2.0495 | 2.0636 |
| ff | 0 | +0.25 | 2.6769 | 2.6633 | 2.6509 | 2.5302 | 2.5232 | 2.5164 | 2.4834 | 2.5013 | 2.5165 |
| ff | 9 | -0.25 | 3.5164 | 3.5314 | 3.5455 | 3.6198 | 3.6385 | 3.6564 | 3.8993 | 3.9270 | 3.9512 |
| ff | 9 | +0.25 | 5.1618 | 5.1922 | 5.2182 | 5.0021 | 5.0133 | 5.0192 | 4.6698 | 4.7185 | 4.7591 |
