# Ring: top band barely oscillating at the slow corner

At ss (0.665 V, 125 C, passives 20% high) band 31 oscillated with only 0.065 V of swing, and its frequency at dV = -0.25 V was not repeatable between runs.

Band 31 runs the 96-fin switching pair at about 5 µA a fin, and at 125 C its gm/I fell to about 16 /V. With the lowest load resistance of all bands, the stage gain was close to the √2 that a four-stage ring needs.

We widened the switching pair to 160 fins. Band 31 at ss now swings 0.14 V and spans 4.04 to 4.26 GHz over dV = ±0.25 V, which leaves 6% above 4.0 GHz. The extra gate capacitance sits within the output load, which stays at 76 fF a side.
