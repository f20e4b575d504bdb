# Ring: tail current lost at the ends of the control range

With the steering tails, band mirror and tail diodes at l = 20 nm, the cell current in band 12 fell from 534 µA at dV = 0 to 485 µA at dV = -0.25 V, and band 31 carried only 0.81 of its nominal current.

At dV = -0.25 V the steering source node rises to 0.59 V, so the PMOS tail under it keeps only 0.11 V of VSD, and the 20 nm devices lose current to drain-induced barrier lowering. The same effect compressed the top bands, where the cell tails sit at a lower drain voltage than their diodes.

We moved the band mirror, both steering tails, the two tail diodes and the cell tails to l = 40 nm, with the fins doubled. The current now holds within 4% over dV in band 12, and the DAC stays within 3% of its ideal steps from band 0 to 31.
