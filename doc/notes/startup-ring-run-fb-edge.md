# Start-up ring run stops at an fb edge

At tt the ring run of the start-up bench (`benches/startup.py`) stopped at 27.37 ns with "Timestep too small; time = 2.73665e-08, timestep = 3.75e-24: trouble with node pd", so the bench printed nothing at tt. The bias run and the operating points were not affected, and ss and ff ran through. The cause is in the bench, which left the oscillator's outputs without their loads. The bias cell has no hazard here and was not changed.

## What the runs show

Every run below is the ring deck that the bench wrote at tt (band 11, N = 8, 3 ps step, 20 ns supply ramp), on the schematic netlists of commit 6c2d1bb, run alone with ngspice outside signoff. Each was run once.

| Deck | End | Node named | fb's largest step on a falling edge | fb's peak |
|---|---|---|---|---|
| As written | 27.3665 ns | pd | 0.54 V | 0.7225 V |
| pd tied straight to its 0 V source, no pin resistance | 27.3665 ns | ibring | not read | not read |
| 0.15 fF wire load on ck0, ck90, ck180, ck270, fb and ckcnt | 32 ns | none | 0.39 V | 0.7203 V |
| The same, and fb into a receiver cell as in the top netlist | 32 ns | none | 0.26 V | 0.7159 V |

The old deck was also run at other steps. At 3.5 ps it stopped at 27.3693 ns, in the same fb edge, naming ibring, and at 2.5 ps it ran through. The bench's new deck ran through at 2.5, 3 and 3.5 ps (2.9211, 2.9207 and 2.9202 GHz). So the stop depends on where the steps fall in an fb edge. The loads spread each edge over more steps, but three passing steps do not rule out a stop at another step or band, and the bench still fails loudly if one comes.

- With ngspice's debug output switched on, the failing run reports "non-convergence, node pd is nan" at every retry. The whole solution is not a number, and the node named is only one of them. With pd tied to its source the run stops at exactly the same time and names ibring instead, and so does the old deck at 3.5 ps. The pin resistance and the pd drive are therefore not the cause. pd itself stays within 0.9 mV of ground through the whole start (0.88 mV at 16 ns, from the current of Cstart), and it has no edge in this bench.
- The stop comes in the middle of fb's sixth falling edge, where fb fell from 0.702 V to 0.231 V in one 3 ps step. The five earlier falling edges passed. In the bench fb carried nothing but the drains of the retiming flip-flop's output inverter, so each edge took up to 0.54 V in one step and fb overshot the supply by up to 22 mV.
- ck0 to ck270 and ckcnt also had no wire load. The bench listed wire loads only for the bias nets.
- Every one of the 599 transistors, evaluated alone with its four terminals on ideal sources at the last accepted time point, gave a finite result, both at the operating point and in a 3 ps transient. The first NaN therefore comes from an intermediate Newton iterate, not from a state of the circuit. We did not find the device that returns it.

## Cause

The models loaded through OSDI have no step limiting in Newton's iteration (see the note on the cold operating point). A bare fb edge must move about 0.5 V in one step through the output inverter, and one iterate can land where the model returns a result that is not a number. Femtofarad loads never limit the step either, because their charge stays far below chgtol, so the step stays at its 3 ps maximum through the edge. This is a numerical failure of a node that the chip never has.

## Fix

The ring run now loads every oscillator output as the chip does. Each of ck0, ck90, ck180, ck270, fb and ckcnt carries the 0.15 fF wire load, and fb also carries 0.36 fF for the input of its receiver. The capacitor stands for the receiver because the bench's cell list does not include the receiver cell. The 0.36 fF is the charge that a receiver cell takes over a 30 ps edge of 0.7 V at tt with vbn at 0.338 V, measured by a transient run, and the rising and falling edges agree within 0.1%.

## Results

Each column is one run of `signoff sim signoff/bafra.toml startup --corner C` on the schematic, with the bench of commit 79f94db.

| Figure | tt | ss | ff |
|---|---|---|---|
| ibcp_ua (op) | 9.802 (9.802) | 7.410 (7.410) | 13.349 (13.349) |
| ibring_ua (op) | 41.235 (41.235) | 26.820 (26.820) | 69.663 (69.663) |
| vcm_v (op) | 0.35002 (0.35002) | 0.33236 (0.33237) | 0.36795 (0.36795) |
| vbn_v (op) | 0.33881 (0.33881) | 0.34332 (0.34332) | 0.34145 (0.34145) |
| bias_started | 1 | 1 | 1 |
| ring_started | 1 | 1 | 1 |
| frequency_ghz | 2.9207 | 2.0473 | 4.6479 |
| ring_ibring_ua | 41.248 | 26.917 | 69.665 |
| ring_vbn_v | 0.33884 | 0.34352 | 0.34146 |
| ibcp seeds: mean µA, sigma %, worst % | 9.804, 5.07, 13.8 | 7.377, 4.83, 12.6 | 13.384, 4.54, 11.9 |
| ibring seeds: mean µA, sigma %, worst % | 42.262, 3.52, 7.63 | 27.898, 4.74, 10.4 | 70.644, 2.34, 5.06 |
| bias_devices | 164 | 164 | 164 |
| cpu_s | 245 | 190 | 244 |

The crossings were run with `python3 benches/startup.py --corner C` at the same commit, one run each.

| Crossing | ibcp_ua | ibring_ua | bias_started | ring_started | frequency_ghz | cpu_s |
|---|---|---|---|---|---|---|
| ss_hot (ss, 0.665 V, 125 C, x1.2) | 7.927 | 44.267 | 1 | 1 | 2.1418 | 208 |
| ff_cold (ff, 0.735 V, -40 C, x0.8) | 12.755 | 41.406 | 1 | 1 | 4.3636 | 238 |
| ff_hot_low (ff, 0.665 V, 125 C, x0.8) | 12.004 | 66.884 | 1 | 1 | 4.5773 | 235 |
| ss_fast_rc (ss, 0.665 V, -40 C, x0.8) | 10.560 | 43.397 | 1 | 1 | 4.4594 | 226 |
| ff_slow_rc (ff, 0.735 V, 125 C, x1.2) | 8.935 | 44.643 | 1 | 1 | 2.1765 | 249 |

Not run: bands other than 11. The vco and quad benches load fb with the wire load alone. Their occasional stops at a bias node may be the same failure, since the node named is only the first node of the deck, but they were not traced.
