# Benches: no operating point at ff and -40 C

- Seen: in the first full sign-off run, oscillator runs at ff (band 4 at dV = 0, band 0 at dV = -0.25 V) stopped with "Transient op failed, timestep too small", trouble at the bias core's gate node, after gmin and source stepping both failed. The same decks ran at tt and ss.
- Cause: at -40 C the leakage is so small that several nodes (the bias core, the TSPC stages, the band enables) are held only by off devices, and the operating point iteration wanders. The bias core also has its zero-current state.
- Fix: the oscillator and loop decks set `rshunt=1e12`, a 1 Tohm shunt on every node (0.7 pA at most), which gave both failing decks a clean operating point. The product netlists are unchanged.
