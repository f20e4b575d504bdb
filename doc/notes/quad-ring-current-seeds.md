# Quad bench: seeds whose ring loses its swing

A seed that starves the ring's tail current leaves the ring near the edge of oscillation. The AC-coupled buffers still turn a few millivolts of ring swing into rail-to-rail outputs, so such a part shows up as a low frequency and spacings tens of degrees off, not as stopped outputs.

## Seed 16 at ss: the ring bias mirrors

In the corner sign-off run, seed 16 at ss ran at 1.99 GHz in band 22, the band chosen for 3.2 GHz, with spacings of 112, 73, 119 and 56 degrees. The quad bench with the ring fed from a bench source (no bias block offsets) gave the same part at 1.87 GHz with 141, 43, 147 and 29 degrees, so the cause lies in the oscillator.

We split seed 16's offsets by block and reran it (ss, band 22, dV = +8.8 mV, 3 ns, schematic, development deck of the quad bench at commit 5e4b090). The peak differential swing of stage 1 is given over the last 1.2 ns.

| Offsets on | Frequency | Spacings, degrees | Stage 1 swing | bias_switch |
|---|---|---|---|---|
| none | 3.19 GHz | 90.0, 90.0, 90.0, 90.0 | ±166 mV | 284 mV |
| every device | 1.88 GHz | 148, 36, 153, 23 | ±28 to ±38 mV | 234 mV |
| ring cells | 3.23 GHz | 91.0, 89.7, 88.5, 90.8 | ±190 to ±210 mV | 284 mV |
| ring bias (ring_bias) | 1.84 GHz | 91.2, 88.1, 91.3, 89.5 | ±5 mV | 234 mV |
| quadrature buffers | 3.19 GHz | 91.3, 90.3, 91.9, 86.4 | ±166 mV | 284 mV |
| tap buffers and divider | 3.19 GHz | 90.0, 90.0, 90.0, 90.0 | ±166 mV | 284 mV |

It is not a mode of the ring and not one stage. The four cells share bias_switch and bias_cross, and the ring bias offsets pull bias_switch down by 50 mV, so every switching tail loses current together. The swing of every stage falls to a few millivolts and the ring runs slowly at the edge of oscillation. The offsets of the cells and buffers, harmless at full swing, then set the spacings.

Single devices of the ring bias with seed 16's offset, the others matched:

| Device | Offset | Stage 1 swing | Frequency |
|---|---|---|---|
| Nreference (16 fins) | +20.5 mV | ±88 mV | 3.04 GHz |
| Nmirror (40 fins) | +19.1 mV | ±109 mV | 3.08 GHz |
| Nfixed (13 fins) | −22.0 mV | ±113 mV | 3.00 GHz |
| Nunit4 (16 fins) | −17.2 mV | ±135 mV | 3.13 GHz |
| Nbase (11 fins) | +26.1 mV | ±206 mV | 3.26 GHz |
| Nsource_a, Nsource_b, Nunit2 | | ±161 to ±170 mV | 3.18 to 3.21 GHz |

These devices run near 2.5 µA a fin, in weak inversion, and each was one instance, so one 15 mV offset moved the band current by tens of percent. At ss and −40 C the matched ring has only ±166 mV of swing, and its amplitude falls faster than the current.

## Fix

Every current-setting device of the ring bias is now built from unit instances of the same total size: Nreference from eight 2-fin units, Nbase from eleven 1-fin units, Nunit2 to Nunit4 from 2-fin units, Nmirror from ten 4-fin units, Nfixed from thirteen 1-fin units, and the two tail diodes from 2-fin units. The matched circuit is unchanged (band 22 at ss gives 3.192 GHz and the same bias_switch and bias_cross as before). The cell grows from 25 to 82 transistors, 57 more in every deck that carries the ring (432 to 489 in the quad deck). The quad bench took 363, 358 and 405 CPU seconds at tt, ss and ff after the split, against 358, 366 and 384 before, a difference within the spread that the machine's load gives.

With the split, the quad bench at ss (schematic, commit 011fbfa) gives 20 healthy seeds between 2.98 and 3.44 GHz, against 2.90 to 3.69 GHz and seed 16 at 1.87 GHz before. Seed 16 now runs at 3.45 GHz with spacings of 92.6, 89.8, 90.8 and 86.8 degrees and ±143 to ±164 mV of swing. Its ring bias offsets alone still take the swing to ±129 mV, mostly through the cross-coupled side (bias_cross falls from 246 to 209 mV), whose Nsource_b and Nsteer_b remain single instances.

The ring cells themselves were not changed. The ring's swing margin at ss and −40 C (±166 mV matched at band 22) is what makes it so sensitive to its bias, and more swing there would help every seed.

## Earlier seeds: the bias block

In the first mismatch run (tt, commit 4aae864), seeds 3, 4, 7 and 18 left the ring with little swing because of offsets in the bias block, which then ran its core and mirrors as single weak-inversion devices (seed 3's bias block alone took ibring from 0.31 V to 0.25 V). The bias block has since been rebuilt from unit instances, and none of those seeds lose their swing in the corner sign-off run. The quad bench no longer carries the bias block's offsets, because it feeds the ring from a bench source. The spread of ibring over seeds is printed by the start-up bench instead.
