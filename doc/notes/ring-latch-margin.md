# Ring: band 0 too close to latching

With a 12-fin cross-coupled pair, gm·R at dV = 0 was 0.62 in band 0, 0.41 in band 12 and 0.27 in band 31.

The load resistance goes as 1/I with the band, while the pair's gm falls slower than its current, so the lowest band is the closest to latching.

We cut the pair to 6 fins and raised the load to 0.28 V of I·R, so band 0 is at 0.46 and band 31 at 0.17. The cost is a frequency sensitivity to the steering that falls with the band, so the span over dV = ±0.25 V is widest in band 0 and narrowest in band 31.
