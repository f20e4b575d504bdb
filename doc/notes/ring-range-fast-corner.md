# Ring: lowest band above 2.4 GHz at the fast corner

At ff (0.735 V, 125 C, passives 0.8) the first ring's band 0 started at 2.42 GHz at dV = −0.25 V in the vco bench, just above the 2.4 GHz that the range needs. At ss (0.665 V, −40 C, passives 1.2) its band 31 reached 4.51 GHz, and bands 30 and 31 overlapped by 3.6% at ff.

The spread between the two corners is wider than the passives alone give. f goes as 1/(R·C) at a fixed swing, and the constant-gm ibring adds its own temperature factor (see the note on the oscillator gain falling with the band). In the first ring, band 0 at −0.25 V ran 3.1 times faster at ff than at ss, and band 31 at +0.25 V 2.1 times (loaded ring testbench).

We widened the band ratio and moved the whole range down:

- The base current went from 14 to 11 units (Nbase 11 fins, Rbase 61 Ω for the same 1.7 mV), and the base load from 889 Ω to 1131 Ω so that it still drops 0.28 V. Band 31 over band 0 is now 42/11 in current instead of 45/14.
- The output load went from 76 fF to 77 fF a side.
- The steering legs were sized so that band 0 and the top bands keep at least 6% of overlap at ff, where the steered share is smallest.

## Results

From the schematic, ring_tb (the ring loaded by its quadrature and tap buffers, with ibring and vbn held at the bias block's operating point of each corner), every band at dV = −0.25 and +0.25 V. Kvco/f is the span over 0.5 V, and the trim code is the pump trim's ideal code for the band that the band search picks at each N.

| Corner | Lowest f | Highest f | Band span | Least overlap | Trim code, N = 6 to 10 |
|---|---|---|---|---|---|
| tt | 1.20 GHz | 6.86 GHz | 18.8 to 36.4% | 16.5% (bands 30/31) | 15.5 to 20.4 |
| ss | 0.82 GHz | 4.86 GHz | 21.5 to 44.5% | 19.2% (bands 30/31) | 16.2 to 23.4 |
| ff | 2.12 GHz | 9.72 GHz | 8.4 to 20.1% | 6.1% (bands 30/31) | 26.5 to 30.0 |

Every band oscillates at both ends at every corner. The least swing is 0.12 V (ss, band 31 at −0.25 V).

The vco bench at ff (`signoff sim signoff/bafra.toml vco --corner ff`, the whole oscillator with the bias block) agrees: all 32 bands work, fmin is 2.13 GHz, fmax 9.69 GHz, and the least overlap is 5.86% at bands 30 and 31, which meets the 5% of the specification but not the 6% we aim for. That run took 1929 s of CPU in two workers. The vco bench was not run at tt or ss.

The spans are not yet equal. Within a corner they fall by about a factor of two from band 0 to band 31, against 5.8 before at tt, and between corners they follow the steered share, so tt runs near 0.4 to 0.7 per volt instead of the 0.36 that the trim's nominal assumes. Every code stays inside 6.3 to 56.7.
