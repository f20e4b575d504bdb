# Loop deck: no operating point with the TSPC divider

- Seen: the first oscillator run with the transistor divider stopped with "Transient op failed, timestep too small" after gmin and source stepping both failed.
- Cause: the divider's dynamic stages have no DC operating point of their own, so the solver had nothing to converge to once the ring nodes were pinned by .ic.
- Fix: the benches also set the divider's shift register (q0 to q3) with .ic, in a legal state of the count. The operating point then converges at once and the divider counts from its first clock edge.
