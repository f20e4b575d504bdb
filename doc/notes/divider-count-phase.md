# Division check: retimed fb edges beside a ring crossing

The vco bench at ss (0.665 V, -40 C) first read `divider_ok = 0` at band 24 with dV = +0.25 V (4.07 GHz), while every other band end passed. A single run of that band end (`oscillator.measure_band`, 11 ring periods) showed fb rising at 0.254 ns and 2.188 ns, with ring crossings at 0.253, 0.506 ns and on. The first fb edge came 1 ps after a ring crossing, so the count of crossings in the half-open interval between the two fb edges was 7, although the interval was 7.87 ring periods.

The retimed fb edge sits a fixed delay after a clock edge, and at this band that delay put it within a picosecond of the ring's zero crossing. Counting crossings between the edges then depends on which side of the crossing the first edge lands, and the one whole interval in the short window decided the verdict.

The check now counts each fb interval in ring periods (the interval over the median ring period, rounded). A divider that drops or adds a clock still reads 7 or 9, and a glitch still splits an interval into two short ones, while an edge beside a crossing no longer costs a cycle. The same band end then read `divided = True` at both ends. A unit test holds an edge train 1 ps after the crossings with one edge 30 ps early.
