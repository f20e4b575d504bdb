# Ring: oscillator gain falling with the band

The first ring spanned 49.6% of its frequency in band 0 and 15.7% in band 14 at tt over dV = ±0.25 V, so Kvco/f ran from about 1.0 to 0.3 per volt. At the old slow corner the pump trim then needed code 66 at N = 8, beyond its 63.

The steering pair had a fixed 55 kΩ between its sources, so it moved about 4 µA between the switching and cross-coupled tail lines at ±0.25 V in every band. The band current runs from 35 to 112 µA, so the steered share fell as the band rose.

We made the degeneration conductance follow the band current. A 110 kΩ resistor stays across the sources for the base current, and each band bit adds a leg of 400 kΩ/2^k in series with a PMOS switch driven by the same active-low enable as its current unit. Each unit of band current therefore adds 2.5 µS of steering conductance. The base share is set higher than one unit's worth because band 0 has the widest step to its neighbour.

## Corner spread

The steered share goes as 1/(ibring·R), and the constant-gm core in the bias block gives a current that is close to proportional to absolute temperature over R. An operating point of the bias block with the ring as its load gives:

| Corner | ibring | ibring·rscale |
|---|---|---|
| tt (25 C) | 40.8 µA | 40.8 µA |
| ss (−40 C, R ×1.2) | 25.0 µA | 30.0 µA |
| ff (125 C, R ×0.8) | 74.9 µA | 59.9 µA |

So ss steers about 1.4 times the tt share and ff about 0.7 times. The band spans are therefore widest at ss and narrowest at ff, and the switched legs are sized for the overlap at ff. The same product sets the cell swing, which is 0.37 V in band 0 at ff against 0.18 V at ss.

The figures of this ring are in the note on the ring's range at the fast corner.
