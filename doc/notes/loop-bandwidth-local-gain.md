# Loop: bandwidth at the ring's local gain over the admitted reach

The model bench and the loop bench's seed rows took the oscillator gain as the average between the forced settings, (f(+0.2 V) - f(-0.2 V)) / 0.4 V. The loop runs on the slope at its lock voltage, and the ring tunes in an S (doc/ring-drift.md, "Band shape"). The lock voltage is not held near dV = 0 either. The band search leaves the target anywhere in the room of its band, the BAND register can place it anywhere the reach check admits, and a locked loop follows the ring's temperature drift across its reach before it slips. So the bandwidth, margin and seed rows printed at the one lock point each corner happened to pick (within 0.06 V of dV = 0) described a loop that the product does not hold.

## Measurement

Both benches now judge the loop at three lock voltages at every N: the lowest that the reach check admits, the calibrated one and the highest. The reach check admits a target between the band's -0.2 V frequency plus a sixteenth of the forced span and 15/1024, and its +0.2 V frequency less 15/1024 (`bafra/reach.py`, read from the sequencer's parameters). The tuning is measured at dV = -0.2, -0.1, 0, +0.1 and +0.2 V, the three lock voltages are placed on a cubic spline through those points, and the ends are then measured where they fell, so the spline passes through every end whose slope is read. On an S-shaped test curve (tanh, steepest at +0.15 V) this gives the local slope within 3%, and on the ring's own curves the five grid points alone miss it by up to 20% at the top end at ss (`tests/test_reach.py`).

- The model bench's bw, pm and their minimum and maximum are taken over N = 6 to 10 and the three points, with the trim's code from the forced average and the local gain at each point. The calibrated point is measured where it falls at N = 8 only, whose loop also gives the jitter estimate. Elsewhere it comes from the spline, which lies within 16% of the measured slope there on the runs below (within 3.3% at tt and 0.5% at ff).
- The loop bench surveys the worst part's own ring in the same way at N = 6, 8 and 10, on two workers beside its settling and transistor runs, and the seed rows are the worst over the 20 seeds, those three N and the three points, with only the ends measured where they fall. N = 7 and 9 are left out to hold the CPU budget (about 150 CPU s a corner), and stand in `signoff/pending`. Bands at N other than 8 are those nearest the target at dV = 0, or the neighbour where the nearest one does not admit the target, and they are run with the divider at N = 8, whose delay the seed loops use at every N.

## Figures before any change

Model bench at each corner on the work tree of 2026-12-22 (`signoff sim signoff/bafra.toml model`, schematic), with every point measured where it fell and 8-period counts:

| Corner | bw over the reach | bw at the calibrated points | pm_min | local gain over forced average, low end | high end |
|---|---|---|---|---|---|
| tt | 6.34 to 19.06 MHz | 6.74 to 10.90 MHz | 62.6 deg | 0.63 to 0.65 | 1.64 to 2.02 |
| ss | 6.49 to 14.06 MHz | 8.11 to 10.69 MHz | 62.4 deg | 0.71 to 0.75 | 1.34 to 1.60 |
| ff | 8.33 to 16.20 MHz | 9.49 to 12.66 MHz | 62.5 deg | 0.72 to 0.82 | 1.22 to 1.49 |

The margin holds everywhere. The bandwidth spans three to one at tt and two to one at ss and ff, against the two to one of the 7 and 14 MHz rows before any pump spread is counted. The seed rows add the pump's spread of about 9% sigma on top.

## Attempts

1. Trim from the slope on the target's side of dV = 0, the count at +0.2 V or -0.2 V against the count at dV = 0 (a model of the change on the runs above, nothing drawn). The half-span slopes differ by up to four to one, so the trim overshoots both ways: 4.50 to 38.55 MHz at tt, 4.13 to 33.29 MHz at ss and 6.71 to 17.56 MHz at ff, with 43.1 deg at ss. Not kept.
2. Trim from the local slope at the target, read off the parabola through the three counts that the gain windows already make (a model of the change on the same runs). The calibrated points tighten to 8.36 to 10.22, 8.13 to 9.99 and 10.97 to 11.36 MHz, but the ends stay at 6.04 to 23.44, 6.06 to 14.06 and 7.65 to 16.99 MHz. The trim is set once at calibration, and a loop that drifts to an end of its reach keeps it. Not kept.
3. A narrower admitted reach, from the same runs with the bandwidth scaled with the local gain from the calibrated point. 7 to 14 MHz holds over only 6.3 to 12.6% of frequency at tt, 5.3 to 30.6% at ss and 8.6 to 18.5% at ff, against admitted reaches of 12.6 to 28.3%. At the high bands of tt and ss that is about one band step, so nothing would be left for the drift reserves, which already fall short of the ring's drift (ring_temperature_drift). The reach check also bounds only where a loop is calibrated, not where a locked loop drifts afterwards. Not kept.

4. A steering that sets the source of the cross-coupled tail's diodes, so that the cross current goes as the exponential of a voltage that moves in a line with dV (the note on the ring steering's linearity). The ring's frequency follows the logarithm of that current, and the old pair moved the current itself in a line, which made the S. On the ring shape testbench the local gain over the reach stays within 0.80 to 1.28 of the forced average at tt band 16, ss band 27 and ff band 7, against 0.63 to 2.34 before, but falls to 0.69 at the top of tt band 6. The model bench on it gives 7.22 to 11.99 MHz at tt and 6.09 to 11.74 MHz at ss, and stops at ff in its impulse-sensitivity run. The jitter at tt rises from 2.82 to 3.27 ps, and the band-end drift, the quadrature and the trim's centre on the new curve were not run. Not taken in this landing.

A pump current that follows the steering's own gain was not tried.

## Result

In the sign-off run of commit 2ff7fc2 (schematic) the model bench gives 6.34 to 19.06, 6.41 to 14.06 and 8.33 to 16.20 MHz at tt, ss and ff with 62.4 to 62.6 degrees, and the seed rows give 5.23 to 26.78, 4.10 to 18.20 and 8.38 to 50.82 MHz with 56.8, 58.0 and 49.7 degrees. At ff the worst part's band 0, which N = 6 uses, rises by 0.10 GHz between dV = -0.200 and -0.171 V, so the low end of its reach (-0.187 V) has a local gain of 3.5 GHz/V against a forced average of 0.90 GHz/V, which gives the 50.8 MHz and the 49.7 degrees. bandwidth_low, bandwidth_high, both seed bandwidth rows and seed_phase_margin stay in `signoff/pending` with these figures. phase_margin holds.
