# Model bench

The model bench measures, at one corner and on matched devices, what the phase-domain model needs, and then runs the model of the trimmed loop at N = 6 to 10. Every block is the schematic. The bench runs under signoff as `signoff sim signoff/bafra.toml model --corner tt` and in development as `python3 benches/model.py --corner tt --folder DIR`.

## Measurements

### Band and oscillator gain

Each run is one `measure_band` point of the oscillator with the bias block replaced by sources at its own ring current and vbn, as in the vco bench. For each target N x 400 MHz the bench finds the band that the logic's search ends on: the highest band below the target at dV = 0, kept or replaced by the next band up, whichever is nearer. With frequencies that rise with the band this is the nearer of the two bands either side of the target, so the bench measures only those brackets. A short probe of band 16 gives the first period estimate and the buffers' trip point, and the bench places each later point by interpolating log frequency against band between the bands already run. Band 16 is run in full only when a target's bracket needs it. The five targets share their points. At tt the search took 10 runs for five targets (bands 7, 8, 10, 11, 12, 13, 15, 16, 18 and 19) and at ff 11.

The gain is (f(+0.2 V) - f(-0.2 V)) / 0.4 V in the chosen band, run with the divider at that N. The forced points are planned from the last band's own ratio to its dV = 0 frequency, since a period more than 20% off its estimate makes `measure_band` run the point again.

### Pump current per code

The pump and the bias block are solved at their operating point with the UP inputs held at the levels that the detector leaves when UP stays set, DN held clear and both lines held at VDD/2 by sources. The differential current is half the difference of the currents into the two line sources. Each code needs an operating point of its own, so the bench runs only the five trim codes and codes 1 and 63.

### Delays

| Delay | From | To | Run |
|---|---|---|---|
| Divider | falling zero crossing of p1 - n1 | fb rising through VDD/2 | every oscillator run at that N |
| Detector | ref rising through VDD/2 at the receiver input | upp - upn rising through zero | short detector run |

The tap buffer passes stage 1 without inversion and the retiming flop takes fb's data on the falling clock edge, so each fb edge belongs to the last falling ring crossing before it. The detector run holds the feedback at zero lag for two reference cycles and then drops one feedback edge, so UP stays set and its levels can be read for the pump run. The model's delay is the sum of the two. The feedback-to-DN delay is printed beside it (fb_dn_delay_ps).

### Noise

All noise figures are estimates, because ngspice has no periodic noise analysis.

- Impulse sensitivity: one transient of the four ring cells with their buffers and taps at the N = 8 band, dV = 0, the bias lines held at the bias cell's operating point, with 20 triangular charge kicks of 4 ps between p2 and n2, three cycles apart and spread over the cycle. The rising crossings of p2 - n2 are fitted to a line in their index plus one step a kick, leaving out the two crossings after each kick while the swing recovers. Each step is a kick's phase shift.
- Node capacitance: the step each kick leaves on p2 - n2 against the cycle before, which is 2q/C. qmax is that capacitance times the peak-to-peak swing of p2. The estimate depends only on phase shift per charge, so the choice of qmax cancels.
- Cell noise: one cell with its inputs and outputs held by sources at 16 points of an unkicked cycle, and .noise of the differential current into the held outputs through a current source placed as the kick. White noise is the median PSD above 100 MHz and flicker the excess over it below 100 kHz, times frequency.
- Tail bias lines: .noise of the switch and cross lines and of their difference, with the bias block driving the ring bias cell, so the noise of ibring is in both lines and their cross-spectrum is known. An ac run of the held cell gives the output current per volt on each line. A line feeds all four cells at once, so its effective ISF is the sum over the stages of the ISF times the line's gain at each stage's point of the cycle, and the two lines are weighted together at every point of the cycle.
- Pump: .noise of the differential line current with UP and DN both set at the N = 8 code, times the share of the reference period that the detector's reset pulse takes (up_width x 400 MHz).
- Filter resistor and reference: inside the model's `jitter.estimate`, from 4kT times the differential resistance and the -150 dBc/Hz floor, taken within half the reference rate.

The ring's L is the cells' own part (white through the rms of the ISF weighted by the noise over the cycle, flicker through its mean, four uncorrelated cells) plus each line's part. Jitter is integrated from 10 kHz to 200 MHz at 3.2 GHz with N = 8.

### Model and trim

The pump code is the logic's rule, round(30 x (N/8) x (1.152 GHz/V / gain)), clamped to 1 to 63. Each N gets `Loop(icp(code), gain, N, Filter.nominal(rscale, cscale), delay)`, the sampled-data loop, with the divider delay at that N plus the detector delay. Its crossover gives bw_nN_mhz and pm_nN_deg, and the N = 8 loop gives the noise transfers, in which each source is also folded from the sidebands of the reference harmonics (`doc/notes/model-sampling-lag.md`). The loop bench's model_error_pct uses the same `Loop` with its settling run's own delay. The lock time runs the RTL's own sequence around this corner's measured bands, pump gain and lock inputs (`doc/notes/model-lock-inputs.md`).

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| bands at N = 6 to 10 | 7, 10, 13, 16, 18 | 14, 18, 22, 26, 30 | 1, 3, 4, 6, 8 |
| gain at N = 6 to 10 (GHz/V) | 1.83 to 2.27 | 1.98 to 2.27 | 1.08 to 1.63 |
| codes at N = 6 to 10 | 14, 15, 16, 18, 19 | 13, 15, 16, 18, 19 | 24, 23, 25, 25, 26 |
| Icp at codes 1 and 63 (µA) | 0.68, 37.3 | 0.50, 26.9 | 1.15, 51.5 |
| divider delay (ps) | 64.5 to 66.1 | 86.5 to 89.7 | 49.8 to 51.8 |
| detector delay (ps) | 19.4 | 21.6 | 17.1 |
| bw_min_mhz to bw_max_mhz | 9.81 to 10.18 | 9.01 to 9.30 | 11.12 to 11.46 |
| pm_min_deg | 62.9 | 62.6 | 61.1 |
| ISF rms, node capacitance (fF), stage swing (V) | 0.97, 89.7, 0.237 | 0.97, 104.2, 0.165 | 0.97, 77.7, 0.344 |
| ring L at 1 MHz (dBc/Hz) | -78.5 | -79.0 | -77.1 |
| jitter_ps | 3.77 | 3.74 | 4.08 |
| oscillator runs | 20 | 24 | 21 |
| cpu_s | 310 | 525 | 539 |

All figures are from the schematic, from `signoff sim signoff/bafra.toml model --corner CORNER` run one corner at a time: tt and ff at commit 0c8918c, ss at commit 23a1ee6, whose search placed each step at the band below its estimate and took 14 search runs where the later rule takes 11 on the same bands (checked on the measured frequencies, not run). The band picks and every other figure are the same under either rule. An earlier tt run with the same 20 oscillator runs, which kept the ring bias cell in the impulse sensitivity run, took 578 CPU s while other simulations shared the machine, so cpu_s moves by up to a factor of 2 with the load. The pump's current per code is 28% low at ss and 38% high at ff against tt, because its reference is a voltage over a resistor, and the trim corrects only the oscillator gain. Icp times R therefore moves by -13% at ss and +10% at ff, which is why the bandwidth is lowest at ss and highest at ff.

## Problems met

- A .dc sweep of the pump code through bit sources stopped at code 28 at tt ("Timestep too small; vcode = 28: trouble with node xpump.sum"), where three bits change at once. A separate operating point for every code ran, but cost 68 CPU s for 63 codes, since each needs gmin stepping. The bench now runs only the codes the trim uses and both ends (12.8 CPU s for 12 codes and the noise run in the same test).
- After 63 operating points the noise plot was not named noise1, so its spectrum was not found. The noise analyses now run before the operating points.
- .noise stops with "Noise input source vcp has no AC value" when its input source has no ac term, even where only the output noise is read. The ring bias run gives vcp an ac term of 1.
- The first noise runs kept the ring bias cell attached to the held cell. The cell then showed 6.1e-22 A^2/Hz of white noise against 4.0e-23 with its lines held, because the bias lines' noise was counted once a cell as if the four cells drew it apart. The lines are now held for the cell's own noise and their noise is carried as one source common to all cells.
- The first kick schedule used a 3.2 GHz period estimate for a band running at 2.92 GHz, and the kick phases gathered in five clusters. The schedule now takes the period of the same band at dV = 0, and the bench refuses kick phases that leave more than 0.15 of the cycle uncovered.
- With the forced points planned from the dV = 0 period, the +0.2 V points lay 25 to 33% above it and were run twice (32.6 and 41.9 CPU s against 15 to 20).

## Findings

- The ring's tail bias lines set most of its noise, and in these runs the jitter estimate missed 4 ps at ff (4.08 ps) and the 3 ps stretch row at every corner. With the sampled-data model the sign-off run of commit b60d3e5 gives 3.57, 3.55 and 3.77 ps, so only the stretch row is missed. Those runs fed the ring bias cell from an ideal current source and added the two lines as if uncorrelated. With the bias block and the lines' correlation in, the first cell gives 3.60, 3.97 and 3.78 ps, and the ring bias cell at four times its current with 10 pF on ibring gives 2.71, 3.05 and 2.53 ps (development runs on the work tree of 2026-12-22, the note on ring bias line noise).
- The oscillator makes 3.66 ps of the 3.77 ps at tt, against the 1.5 ps that the budget gives the ring.
- The model's crossover takes the reference-to-UP delay as the detector's delay. The loop's own path runs from fb to DN, which is 0.2 ps longer at every corner.
