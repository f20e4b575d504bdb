# Ring: top bands stop at dV = −0.25 V at ss and −40 C

With the steering conductance scaled by band, bands 30 and 31 stopped oscillating at ss (0.665 V, −40 C, passives 1.2) at dV = −0.25 V. The first ring was already at the edge there: band 31 swung only 1.2 mV at that point in the loaded ring testbench with the bias block's 25 µA.

At dV = −0.25 V the input vcn sits at VCM + 0.125 V = 0.46 V. The slow PMOS of the steering pair then needs its source near 0.61 V, which leaves the PMOS current source above it 55 mV of VSD against a VDSsat of 127 mV. An operating point of band 31 in that state (trial netlist with the scaled legs) gave:

| dV | Nsource_a current | Switching tail | Cross tail |
|---|---|---|---|
| −0.25 V | 13.8 µA | 148 µA | 242 µA |
| 0 | 20.2 µA | 357 µA | 158 µA |

The starved source lost a third of its current, and the steering moved the rest to the cross-coupled side, so the cross-coupled share reached 0.62. The switching pair can then no longer flip the latch, and the ring stops.

We split the switching side in two. Nfixed (13 of the 20 mirror fins) feeds the switching tail line directly, and the steering pair works only between Nsource_a (2 fins) and Nsource_b (5 fins). The steering can then take at most 0.05 of the band current from the switching side, whatever happens to the headroom, so the cross-coupled share stays below 0.35. With the trial netlist, band 31 at ss then ran from 4.28 to 5.01 GHz over ±0.25 V with 0.12 V of swing at the low end.

Note that this makes the tuning curve asymmetric at ss, where the low half saturates. The gain that the trim measures is taken over the whole ±0.25 V and stays inside the trim range.
