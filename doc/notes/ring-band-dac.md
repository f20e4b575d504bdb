# Ring: band DAC units short of their weight

The first band DAC put each unit's source on its active-low enable line, pulled up by 200 kΩ/2^k. In band 31 the current was 8% below its ideal value, and the error grew with the band.

The pull-up current (56 µA on bit 4) flowed through the enable switch together with the unit current, so the bit 4 unit saw 7 mV of source degeneration. At about 20 /V of gm/I that cost 14% of its current.

We changed the pull-ups to 1 MΩ each and sized every enable switch at 12 fins per unit fin, so each unit sees the same 1 mV. The always-on base unit gets a 28 Ω source resistor for the same drop. The DAC is now within 3% of ideal over all 32 bands.
