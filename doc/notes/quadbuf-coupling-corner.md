# Quadrature buffer: coupling corner inside the band

With a 500 kΩ self-bias resistor the quadbuf delay at tt was 14 ps at 1.7 GHz, 39 ps at 3.2 GHz and 41 ps at 6 GHz (0.25 V sine through 1 kΩ, 10 fF load).

The resistor sits across a first stage whose small-signal gain is near 10, so the gate node sees about Rf/(1+A). That put the coupling high-pass near 2 GHz, and the low end of the band reached the gate attenuated and phase-advanced.

We raised the resistor to 2 MΩ, which moves the corner to about 0.55 GHz. The delay is now 48, 48 and 44 ps at the three frequencies, and the tapbuf uses the same value.

The differential converter that replaced this cell couples through 4 fF into a larger gate and uses 200 kΩ, so the gate bias settles within about 2 ns of start-up. Its delay still changes with frequency. That change is common to the four outputs and does not move a spacing.
