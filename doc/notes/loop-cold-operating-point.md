# Benches: no operating point at ff and -40 C

- Seen: in the sign-off runs at ff, oscillator runs (band 4 at dV = 0, bands 0 and 16 at dV = -0.25 V) stopped with "Transient op failed, timestep too small", trouble at the bias core's gate node `vgn`, after gmin and source stepping both failed. The loop run at ff got past its operating point but stopped at 0.45 ns with "timestep too small" at the reference input node `ref`, after a singular-matrix warning in a divider stage. The same decks run at tt and ss.
- Cause, as far as known: at -40 C the leakage is so small that several nodes (the bias core, the TSPC stages, the band enables) are held only by off devices, and the bias core also has its zero-current state.
- Tried: a 1 Tohm shunt on every node (`rshunt=1e12`), a `.nodeset` and then an `.ic` on the bias core at 0.48 vdd, `gmin=1e-10`, and Gear integration. Each cleared some failing decks but none cleared all of them. The decks keep the shunt and the bias `.ic`, which cost nothing at tt and ss.
- Open: the vco and loop benches still stop at ff, so their rows stay pending there. One trial points the way: the band-0 deck at dV = -0.25 V started with `uic` from the same .ic lines runs, and settles to 1.760 GHz by 3 ns (1.762 GHz from 3 to 6 ns). The short vco window would then need a longer settle, and the loop's ff failure, which comes after the operating point, is not yet understood.
