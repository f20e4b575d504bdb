# Bias stalls on the power-down release

benches/dev/bias_tb.sp stopped with "timestep too small, trouble with node pd" part way through the falling pd edge, at tt and ff, for edges from 30 ps to 1.5 ns. A DC sweep of pd through the same range converged everywhere.

As pdb rises, the gate-drain capacitance of the turning-off PMOS pull-up lifts vgp, and that of the divider switch lifts its open drain, both held only by off devices, some millivolts above vdd. The run went through with the gate-current model switched off in a copy of the model cards, so we read it as a convergence failure of the BSIM-CMG gate-current model on nodes pushed just outside the rails.

We added 20 fF from vgp to vdd, which also ties the mirror gates to the supply, and 20 fF from the divider switch node to vss. The release now runs at all three corners for pd edges of 30 ps, 100 ps, 300 ps, 1 ns and 3 ns, from a DC power-down state and after a power-down entered in the transient.
