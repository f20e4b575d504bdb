# Threshold offsets in the ring reference

The ring's current ibring comes from a constant-gm core whose wide leg runs 128 times below the current density of its reference leg, so Rcore (30 kohm × rscale) carries about 150 mV at tt where the first core held 71 mV. The reference leg carries eight times the wide leg's current through a ratioed PMOS mirror, and the other factor of 16 comes from area. Every device of the core and of its outputs is a bank of unit instances, and every PMOS bank sits on its own source resistor with 0.2 V across it at tt. The resistors of the PMOS banks are in the same ratio as their currents, so the banks mirror exactly and the drop does not depend on rscale.

| Bank | Units | Fins a unit | Current a unit at tt | Source resistor |
|---|---|---|---|---|
| Ncore_ref (NMOS diode, vgn) | 16 | 1 | 2.5 µA | none |
| Ncore_wide (NMOS on Rcore) | 32 | 8 | 0.16 µA | Rcore, 30 kohm |
| Ncore_pdiode (PMOS diode, vgp) | 16 | 1 | 0.31 µA | 40 kohm |
| Ncore_pmirror (reference leg) | 16 | 8 | 2.5 µA | 5 kohm |
| Nring_source (ibring) | 32 | 4 | 1.25 µA | 5 kohm |
| Nvbn_source (vbn) | 4 | 8 | 2.5 µA | 20 kohm |

The PMOS units are slvt. With lvt units, vgp sat so low that the wide devices ran at 48 mV of VDS on ff models at 125 C, in triode. Nota_tail now has 2 fins, because the reference density fell from 5 to 2.5 µA a fin and its gate is vgn.

The current goes as T/R, as the weak-inversion core should, so gm tracks the load resistor. It is flatter over the corners than the first core, whose moderate inversion and wide-device DIBL made it rise faster than T. ibring at ss is 0.65 of tt where it was 0.61, and at ff 1.69 where it was 1.83. Rcore is set so that tt reads 1% high, which leaves ss 7% high and ff 7% low against the first core.

## Cost

The cell has 164 transistors where it had 54, and the core and its outputs draw 95 µA at tt where they drew 70 µA, because the reference leg now carries 40 µA. The oscillator deck at tt, band 11, dV = 0 (`oscillator.measure_band`, the vco bench's deck) took 85.0 s of CPU time against 59.5 s with the first core, 43% more, at 3.212 against 3.208 GHz. Every deck that carries the bias cell pays in proportion, so the vco bench and the loop bench will grow by a similar share. The start-up bench printed cpu_s = 210 at tt against 110 with the first core, with other benches sharing the machine.

## Results

Every figure is from the schematic, printed by `python3 benches/startup.py --corner C` with seeds 1 to 20 and 15 mV sigma on every transistor of the bias cell, at the steady-supply operating point. The supply-ramp runs are those described in the note on start-up from a supply ramp. "Before" is the first core at commit f382e94, with the matched ibring from the same bench and the seed figures from the bench's seed loop run alone.

| Corner | ibring (µA), before | ibring (µA) | ibring sigma, before | ibring sigma | ibring worst from mean | ibcp sigma | bias_started | ring_started | f at band 11 (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40.83 | 41.24 | 50.1% | 3.5% | 7.6% | 5.1% | 1 | 1 | 3.211 |
| ss | 24.97 | 26.82 | see below | 4.7% | 10.4% | 4.8% | 1 | 1 | 2.222 |
| ff | 74.93 | 69.66 | 35.1% | 2.3% | 5.1% | 4.5% | 1 | 1 | 5.158 |

The crossings were run through the same bench (`python3 benches/startup.py --corner C` with the crossing's name). The first core's matched ibring is from the note on start-up from a supply ramp.

| Crossing | ibring (µA), first core | ibring (µA) | ibring sigma | ibring worst from mean | ibcp sigma | bias_started | ring_started | f at band 11 (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss hot (125 C) | 42.51 | 44.27 | 1.9% | 4.1% | 4.8% | 1 | 1 | 2.377 | 142 |
| ff cold (-40 C) | 43.30 | 41.41 | 4.5% | 9.9% | 5.3% | 1 | 1 | 4.758 | 171 |
| ff hot at 0.665 V | 66.50 | 66.88 | 1.9% | 4.2% | 4.9% | 1 | 1 | 5.077 | 158 |
| ss, passives x0.8 | 44.64 | 43.40 | 4.5% | 10.2% | 3.7% | 1 | 1 | 4.941 | 147 |
| ff, passives x1.2 | 45.80 | 44.64 | 2.5% | 5.3% | 4.7% | 1 | 1 | 2.356 | 168 |

The seed mean of ibring sits 1 to 4% above the matched value at every corner and crossing, because in weak inversion a bank's current follows the mean of exp(offset) and not the mean offset. ibcp's sigma moved from 6.5% to 5.1% at tt and from 5.1% to 4.5% at ff with no change to the pump reference's sizes, because each seed draws a different offset for each device once the list of instances has changed.

The first core at ss gave no usable seed figure. Seeds 12 and 17 found no operating point ("timestep too small" after gmin and source stepping), and seeds 2, 5 and 14 settled with ibring at 0.67, 3.0 and 2.9 µA, nearly off. The other 18 seeds have a sigma of 48.7%. With the new core, the lowest seed at ss is 10.4% below the seed mean.

One 15 mV offset on one unit moves ibring at ss by -0.90% (Ncore_ref), +0.60% (Ncore_wide), -0.77% (Ncore_pdiode), +0.30% (Nring_source) and +0.21% (Ncore_pmirror). Summed as a root sum of squares over the banks that gives 6.1% at ss as a linear estimate, against the 4.7% that the 20 seeds read. The reference and wide banks carry two thirds of the variance, so the next step would be more of their units.

## Attempts

1. The PMOS diode was moved into the high-current leg and the wide NMOS bank made a diode on Rcore, to give the diode bank many units at a high current. The operating point came out with the core off (ibring 33 nA at tt). With the resistor under the diode-connected bank, the loop gain at low current is the product of the two ratios, 1/32, so the off state is stable and the running one is not. The resistor must sit under the driven bank.
2. The first core's topology with lvt PMOS units on 0.2 V, the reference leg at eight times the wide leg, 16 reference units and 32 four-fin wide units. With Rcore not yet centred, ibring sigma was 3.1% at tt, 4.8% at ss and 1.4% at ff, but the wide devices had 48 mV of VDS at ff, in triode. That feedback hides offsets, and it also cut the ff current to 1.57 times tt, about 14% below the first core once tt was centred. Spreading the reference leg to 2-fin units instead, to deepen weak inversion, made things worse (ss 8.0%), because the voltage across Rcore fell.
3. The committed cell. slvt PMOS units lift vgp, so the wide devices keep 0.18 V of VDS at tt and ss and 0.14 V at ff. The wide units went to 8 fins, for 128 in density and nVt·ln 2 more across Rcore, and Nring_source to 32 units. ibring sigma is 3.5% at tt, 4.7% at ss and 2.3% at ff.

## Open points

- Nring_source keeps 0.17 V of VSD at ff against the ring's 16-fin diode. At the hot crossings it is thinner, 0.12 V on ff models at 0.665 V and 0.10 V on ss models at 125 C, and the wide devices have 0.085 V there.
- The vco bench's own check of the divided output read False in the band 11 deck with either core, so it is not caused by this change.
- `oscillator.bias_hint` still holds vgn and vgp at 0.48 vdd and degen at 0.1 vdd. The new core sits at about 0.43, 0.47 and 0.22 vdd at tt (vgn 0.30 V, vgp 0.33 V, degen 0.15 V).
- The slvt banks leak in power-down. The block testbench (`benches/dev/bias_tb.sp`, filled in by hand for tt and ff) gives 197 nA on ibring and 524 nA from the supply in power-down at tt, and 4.83 µA on ibring and 12.9 µA from the supply at ff (125 C), against 449 nA from the supply with the first core. Start-up, power-down and restart still work at both corners (restart of ibring in 3.5 ns at tt and 2.2 ns at ff), and the running bias draws 88 µW at tt and 150 µW at ff. A PMOS switch in series with the bank resistors, opened by pdb, would cut the leakage. It was not tried.
- Not run: the whole vco bench, the quad, loop and model benches with this cell, and the block testbench at ss.
