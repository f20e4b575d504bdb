# Flow: bounds on the clock crossings

The logic runs on three clocks with no fixed phase between them: the 400 MHz reference (clk), ckcnt at up to 2.41 GHz (stated as 400 ps) and fb at up to 1.61 GHz (stated as 600 ps). The ckcnt counter crosses into clk as a 12-bit gray code through a two-flop synchroniser, and the 3-bit fb count crosses the same way into clk's falling edge. A sample that catches the bus mid-change reads one of two neighbouring codes only if every bit arrives within one source period, so each crossing needs a bound of one source period on its data path.

## Failure

The first `flow/constraint.sdc` declared the three clocks asynchronous with one `set_clock_groups -asynchronous` and then bounded the crossings with `set_max_delay`. On the synthesised netlist at the slow libraries (OpenROAD 26Q2, work tree of 2026-12-22), `report_checks -from [get_clocks ckcnt] -to [get_clocks clk]` found no path, and `report_checks -unconstrained` showed the path from `counter.fast_gray[10]` to `counter.gray_sync.meta[10]` as unconstrained. The bound had no effect.

## Cause

In OpenSTA a clock group outranks `set_max_delay`. Paths between clocks of different asynchronous groups are dropped, even where a max delay names them. OpenSTA also has no `-datapath_only` option (STA-0563). Its `-ignore_clock_latency` gives the same bound, from the launching register's clock pin to the capturing one's data pin.

## Fix

- clk against ckcnt and against fb is stated by `set_max_delay -ignore_clock_latency` in both directions, 400 ps for ckcnt and 600 ps for fb. From the fast clocks it bounds the gray codes; towards them it bounds the release of the synchronised reset into the counters, which may land at any phase, since a flop released one edge late costs one count that the differences cancel.
- Hold between these clocks is cut with `set_false_path -hold`, which leaves the setup bound in place.
- `set_clock_groups -asynchronous` remains only between ckcnt and fb, which share no path.

With these constraints the routed design of the flow bench's configuration (run 6 of note "Flow: run time of the logic on ASAP7") kept 226 ps of the gray code's bound and 435 ps of the fb count's at the slow corner. The counter's own 4-bit stages, at 59 ps, set the design's worst setup slack.

## Libraries of the two corners

In the flow's two-corner sessions OpenSTA warns (STA-1111) that the fast libraries' XOR, XNOR and half-adder cells carry an arc without a condition that the slow libraries lack. The flow's fast-corner timing of those cells can therefore differ from a session that reads the fast libraries alone. The bench reads each corner's libraries alone in its own session, so its figures do not depend on this.
