# Ring: no oscillation with a small switching pair

A first ring with a 16-fin nmos_lvt switching pair, ideal tails of 600 µA and 417 Ω loads settled at its balanced DC point and never oscillated.

At 19 µA a fin the pair sits near 0.45 V of VGS, and with the swing held at 0.25 V the stage gain gm·R came out near 1. A four-stage differential ring needs more than √2 a stage to start and more again to switch fully.

We widened the pair to 96 fins, so it runs at about 3 µA a fin in band 12 with gm/I near 20. The stage gain is now about 2.5 and the outputs reach 0.16 to 0.25 V of swing, the least in the top band. The gate capacitance that this adds counts towards the output load that sets the band frequencies.

The slow corner later asked for more: the pair is now 160 fins, as described in the note on the top band at the slow corner.
