# Development deck: stand-in ring stuck at its operating point

- Seen: with the behavioural ring, every band read 0 GHz and the phase node sat at 3.4e24 V.
- Cause: the phase integrator was a current source into 1 F with a 1e15 ohm leak, so the operating point put the whole source current through the leak. The ring's .ic lines on the stand-in's driven outputs also fought its B-sources.
- Fix: the stand-in integrates with an XSPICE integrator that starts at zero, and the decks give .ic lines only to transistor rings and dividers.
