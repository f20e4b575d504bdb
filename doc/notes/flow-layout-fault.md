# Flow: the planted layout fault

The flow rows (flow_routing, flow_setup and flow_hold) need a planted fault of their own, a slip in the flow's constraints or floorplan that the flow bench must catch. We tried two, each by applying the patch to a copy of the work tree under /tmp and running `python3 benches/flow.py` there, on the work tree of 2026-12-22. The RTL changed between the two runs, which gave 5,353 and 4,693 cells.

| Slip | Patch | Figure moved | Clean run (configuration of note "Flow: run time of the logic on ASAP7", run 6) | Wall, CPU |
|---|---|---|---|---|
| The fast corner left out of CORNERS, so hold is repaired at the slow libraries only | `export CORNERS = slow` | hold_slack_ns -0.0036 ns at the fast corner (registers.n[0] from write_data) | +0.018 ns | 5:29, 849 s |
| The ckcnt period written in ns (0.4) where this kit's SDC counts in ps | `create_clock -name ckcnt -period 0.4` | setup_slack_ns -0.326 ns at the slow corner, -0.165 ns at the fast one | +0.059 ns | 6:13, 834 s |

## Failure

The corner left out does fail flow_hold, but only by 3.6 ps. The flow still buffers the register port's inputs (minimum input delay 0) to 15 ps at the slow corner, and at the fast corner most of that margin survives. A later change to the RTL or the placement could bring the faulted hold back above zero, and the fault would then no longer be caught.

## Fix

The planted fault is the period in ns (`tests/faults/flow_ckcnt_period_ns.patch`, fails = "spec:flow_setup"). It moves setup by more than 0.3 ns, far from any drift of the design. The flow does not stall on the impossible clock: its repair steps gave up within seconds, the router converged in the usual four iterations with no violation left, and the whole run took about as long as a clean one. Hold and routing are unchanged by it (hold 0.023 ns at the fast corner, no violations).
