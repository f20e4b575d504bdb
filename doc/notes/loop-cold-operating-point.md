# Benches: no operating point at ff and -40 C

- Seen: in the first full sign-off run, oscillator runs at ff (band 4 at dV = 0, bands 0 and 16 at dV = -0.25 V) stopped with "Transient op failed, timestep too small", trouble at the bias core's gate node `vgn`, after gmin and source stepping both failed. The same decks ran at tt and ss.
- Cause: at -40 C the leakage is so small that several nodes (the bias core, the TSPC stages, the band enables) are held only by off devices, and the iteration wanders between the bias core's running and zero-current states.
- Fix: the oscillator and loop decks shunt every node with 1 Tohm (`rshunt=1e12`, 0.7 pA at most) and give the bias core a `.nodeset` near its running point (0.48 vdd on both core gates). Either alone still failed on the band-16 deck; together both failing decks converged. The product netlists are unchanged.
