# Ring bias line noise

The ring's switching and cross-coupled tails take their gate voltages from the ring bias cell's switch and cross lines, so any noise on a line reaches all four cells at once. The lines carry the noise of the cell's own devices and the noise of ibring, the reference current that the bias block feeds the cell. In the first cell they set most of the ring's phase noise and so most of the jitter estimate.

## Cause

Until now the model bench fed the ring bias cell from an ideal current source for its noise runs, so the bias block's noise on ibring was left out, and it added the two lines as if they were uncorrelated. Both are wrong for this circuit. A change of ibring moves every current in the cell together, so it moves both lines in the same direction. At band 13 and tt, .noise of the cell fed by the bias block (development runs of the ring bias deck, schematic) gives 2.8e-16 V^2/Hz on the switch line at 1 MHz against 1.2e-16 with the ideal source, and 2.2e-16 against 1.4e-16 on the cross line. The real part of the lines' coherence rises from 0.27 to 0.59.

The two lines act on the ring with opposite signs. Over the cycle, the effective impulse sensitivity of the switch line has a mean of +1.34e-3 A/V and that of the cross line -0.96e-3 A/V at tt, because more switching tail current speeds the ring while more cross-coupled tail current slows it. The correlated part therefore cancels in part, and the jitter moves less than either line alone would suggest.

## Estimate

The ring bias noise deck now runs the bias block (pd low, ibcp into 30 kΩ as in the oscillator reference run) on the ring bias cell, and three .noise runs give the spectra of v(switch), v(cross) and v(switch, cross). The real part of the cross-spectrum is (S_switch + S_cross - S_difference)/2.

Each line's effective ISF is the stage sum of the ring's ISF times the line's gain at each stage's point of the cycle. Its mean takes the combined line's baseband noise, with both means as real weights, which needs only the real part of the cross-spectrum and is exact. What varies about the means takes the white levels above 100 MHz, with both lines weighted together at each phase. A single .noise of a weighted sum would fit one pair of weights only, so the three spectra are kept instead. The bench prints ring_l_1mhz_lines_dbc for the lines together, ring_l_1mhz_switch_dbc and ring_l_1mhz_cross_dbc for each line alone, and line_coherence_1mhz.

| Corner | jitter_ps, old deck | jitter_ps, new deck | L own | L lines | switch alone | cross alone | coherence | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 3.57 | 3.60 | -83.8 | -80.2 | -78.4 | -82.4 | 0.59 | 309 |
| ss | 3.55 | 3.97 | -83.1 | -79.8 | -77.8 | -85.0 | 0.66 | 299 |
| ff | 3.77 | 3.78 | -84.7 | -78.2 | -77.2 | -82.3 | 0.47 | 325 |

L is the free-running ring at 1 MHz in dBc/Hz. The old deck's figures are from development runs of the bench as it stood at commit 0e408c1 (`python3 benches/model.py --corner CORNER`, schematic, the circuits of this work tree before the fix), which match the sign-off run of commit b60d3e5. They gave the switch line -82.1, -82.3 and -79.6 dBc/Hz and the cross line -84.3, -87.4 and -83.4 dBc/Hz at tt, ss and ff, each taken as uncorrelated with the other. The new deck's figures are from `signoff sim signoff/bafra.toml model --corner CORNER` on the work tree of 2026-12-22, schematic. The 4 ps row stays met at every corner, with 0.03 ps left at ss, and the 3 ps stretch row is missed at every corner.

## Attempts

The cell's own part falls with its size, but the ibring part does not, because a current mirror passes the relative noise of its input unchanged. Only a low-pass filter ahead of the band mirror removes it. A resistor in series with the band mirror's gates adds more noise than it removes unless it is well under the reference diodes' 1/gm (10 kΩ with 3 pF raised the switch line to 4.9e-16 V^2/Hz at 1 MHz at tt), so the filter is a capacitor on ibring alone, whose pole is set by the reference diodes' gm.

Attempts 1 and 2 were run as development model benches (`python3 benches/model.py --corner CORNER`, schematic, with the ring bias netlist edited in a copy of the work tree), and attempt 3 as `signoff sim signoff/bafra.toml model --corner CORNER` on the work tree of 2026-12-22, schematic. A development run of attempt 3 at ss gave the same figures. Each entry gives jitter_ps, the lines' L at 1 MHz in dBc/Hz and cpu_s.

| Attempt | tt | ss | ff | Kept |
|---|---|---|---|---|
| 1. Cell x4: every fin count and the line capacitors x4, resistors /4, the reference diodes unchanged | 2.89, -83.8, 278 | 3.45, -82.0, 275 | 2.69, -82.5, 350 | no |
| 2. Cell x4 and 20 pF on ibring | not run | 2.89, -82.2, 279 | not run | no |
| 3. Cell x4 and 10 pF on ibring | 2.71, -83.9, 295 | 3.05, -82.1, 315 | 2.53, -82.5, 317 | yes |

- Attempt 1 lowered the cell's own line noise by about 6 dB, as the cell-alone runs predicted, but the lines together fell by only 3.6 dB at tt and 2.1 dB at ss, because ibring's noise then set most of what was left (the coherence rose to 0.83 at tt and 0.87 at ss). The tuning gain at N = 8 moved by -1.1% at tt and ff.
- Attempt 2 met the stretch row at ss, but ibring then settled 43.7 ns after pd fell at ss, later than the 40 ns that the bias restart run can show, so bias_settle_ns and lock_us were not given.
- Attempt 3 places the pole at 13 MHz at tt (9.0 at ss and 20 at ff, from an ac run of the ibring node), near the loop bandwidth, and ibring settles 22.3 ns after pd falls at ss. It misses the stretch row at ss by 0.05 ps.

## Fix

The ring bias cell is four times its first size, and ibring carries 10 pF to ground. The band units and the base have four times their fins against the unchanged reference diodes, so they carry four times the current, and every later device, resistor and line capacitor follows. The line voltages and the bands therefore stay where they were. The enable switches grew with the units and keep the pull-ups' currents, which leaves the same 1.2 mV under every unit and the base and 7.5 times the switches' leakage at 125 C.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 2.71 | 3.05 | 2.53 |
| jitter_oscillator_ps | 2.57 | 2.93 | 2.47 |
| L own, lines, total at 1 MHz (dBc/Hz) | -83.9, -83.9, -80.9 | -83.2, -82.1, -79.6 | -84.7, -82.5, -80.5 |
| line_coherence_1mhz | 0.83 | 0.87 | 0.74 |
| gain at N = 8 against the first cell | -1.1% | -0.1% | -1.1% |
| bias_settle_ns | 10.2 | 22.3 | 2.6 |
| lock_us | 2.59 | 2.65 | 2.56 |
| cell supply current at bands 0, 13 and 31 (µA) | 177, 399, 698 | 111, 256, 451 | 318, 690, 1186 |
| the same for the first cell (µA) | 44, 116, 214 | 28, 77, 144 | 79, 193, 347 |
| cpu_s | 295 | 315 | 317 |

The added supply current is 283 µA at band 13 and tt, 0.20 mW, and 0.34 mW at band 31. The currents are from operating points of the bias block on the cell with the cell on a supply of its own (development runs, schematic). The bands and trim codes at N = 6 to 10 are those of the first cell, except at ff, where N = 7 moves from band 3 to band 2 and the codes at N = 7 and 9 rise by 2 and 1. The model bench's CPU time did not change beyond the load of the machine, and the ring bias run with the bias block and a third .noise takes under 2 CPU s.

The vco bench (`signoff sim signoff/bafra.toml vco --corner CORNER` on the work tree of 2026-12-22, schematic) keeps every row, with the first cell's figures from the sign-off run of commit b60d3e5 in parentheses:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_low (GHz) | 1.19 (1.19) | 0.81 (0.81) | 2.10 (2.06) |
| range_high (GHz) | 6.84 (6.84) | 4.91 (4.90) | 9.63 (9.64) |
| band_overlap (%) | 16.3 (16.4) | 19.0 (19.1) | 6.7 (6.9) |
| trim codes | 15.6 to 20.7 (15.5 to 20.6) | 15.9 to 23.3 (15.9 to 23.3) | 25.5 to 28.5 (25.3 to 28.5) |
| divider_ok, count_ok | 1, 1 | 1, 1 | 1, 1 |
| cpu_s | 429 | 573 | 542 |

The stretch row is met at tt and ff and missed at ss by 0.05 ps. A larger capacitor would meet it, but 20 pF already takes ibring's settling beyond what the bias restart run shows. A development run at ss of the bench as it stood at commit 0e408c1, with the old deck, gives 2.79 ps on this design, so the old deck would have hidden 0.26 ps there.

## Problems met

- On the x4 cell at ff the impulse sensitivity fit stopped with "too few crossings for the fit". One kick had landed within its own pulse width after a rising crossing, and the fit then left out that crossing and the next two. The run holds exactly two crossings more than the fit's unknowns, so one more left out is too many. The fit now leaves out the crossing under the pulse and one more, which keeps at least two cycles of recovery as for every other kick. The bench as it stood at commit 0e408c1 stops in the same way on the kept design at ff.
