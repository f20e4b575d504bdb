# Flow: run time of the logic on ASAP7

The flow bench takes the logic through the kit's stock OpenROAD flow with four threads and then times the routed design at each corner. Its share of the sign-off run should stay near 6 minutes wall and 15 CPU minutes, so we tried the settings that bear on time: the utilisation, the placement density, cell padding and the hold repair. Every run below is one `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in a folder under /tmp, on the work tree of 2026-12-22, with NUM_CORES = 4 and SKIP_LAST_GASP = 1. The RTL changed between runs (synthesis gave 2,767 cells in the first run and a different netlist from the second on), and other benches shared the machine from the third run on, with a load of 5 to 6. The CPU times are therefore good to about 10%.

## Where the time goes

In every run the detailed router took 9 to 14 of the 15 to 23 CPU minutes. It needs three full passes (iterations 0 to 2) whatever the floorplan, because its first pass leaves 660 to 870 violations, mostly M1 spacing and M2 end-of-line keep-out at the cell pins. Each full pass costs about a minute wall and 4 CPU minutes. Pin access runs twice, in global and in detailed routing, and took 23 to 35 s of wall time each without padding. Loading both corners' libraries costs about 4 s in each of the flow's 19 steps.

## Attempts

| Run | Change from the one before | Cells | Utilisation | Hold buffers | Router iterations | Router CPU | Wall | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | CORE_UTILIZATION 50, PLACE_DENSITY 0.65, HOLD_SLACK_MARGIN 20; in the SDC 50 ps of setup and 20 ps of hold uncertainty and 1000 ps port delays | 4,725 | 55.5% | 162 | 5 | 9.1 min | 6:57 | 16.8 min |
| 2 | utilisation 35, density 0.5; 20 ps of setup and 10 ps of hold uncertainty, 750 ps port delays | 5,078 | 38.4% | 115 | 4 | 9.0 min | 7:01 | 16.7 min |
| 3 | utilisation 60, density 0.75 | 4,971 | 65.4% | 107 | 4 | 12.8 min | 9:19 | 22.8 min |
| 4 | utilisation 40, density 0.55, one site of padding in global and detailed placement | 5,081 | 44.0% | 129 | 6 | 14.2 min | 8:09 | 20.1 min |
| 5 | utilisation 45, density 0.6, no padding, no hold uncertainty, HOLD_SLACK_MARGIN 15 | 4,980 | 48.6% | 75 | 4 | 10.6 min | 7:41 | 18.5 min |
| 6 | as 5, with one site of padding in detailed placement only | 4,996 | 48.7% | 74 | 4 | 9.9 min | 6:28 | 15.0 min |

- A smaller core did not speed up the router. At 60% every pass took longer, and at 35% the passes took as long as at 50%.
- Padding in placement cut pin access from 23 s to 5 to 7 s in each router. With padding in global placement too (run 4), five violations survived the guided passes and a stubborn-tile pass cost another 4 CPU minutes.
- With 20 ps of hold uncertainty and the 20 ps margin the flow buffered 89 endpoints with 162 hold buffers (run 1), and with 10 ps of uncertainty it inserted 107 to 129 (runs 2 to 4). Hold is checked edge against edge of one clock, which jitter does not move, so the uncertainty was taken out and the margin set to 15 ps. The flow then buffered 22 endpoints with 75 buffers (run 5), and the bench still read 18 ps of hold slack at the fast corner in runs 5 and 6.

Run 6 is the configuration in `flow/config.mk`. Its routed design met setup and hold at both corners in the bench's own timing (setup 59 ps at the slow corner, hold 18 ps at the fast one, with the 5% derate). DETAILED_ROUTE_END_ITERATION = 10 was added after these runs. No run needed more than 6 iterations, so it bounds a run that fails to converge and changes none of these.

## Committed configuration

On the work tree of 2026-12-22, `signoff sim signoff/bafra.toml flow --corner tt` printed these figures for the routed layout, and `make flow` on the same tree printed the same ones:

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 0.047 (slow corner, the ckcnt counter's top stage) |
| hold_slack_ns | 0.022 (fast corner, a register port input) |
| setup_slack_fast_ns, hold_slack_slow_ns | 0.222, 0.059 |
| cells, utilisation_pct | 4,551, 49.5 |
| wall_s, cpu_s | 418, 968 (signoff sim); 408, 915 (make flow) |

Both runs are about a minute over the 6 minutes and at or a little over the 15 CPU minutes, with other benches on the machine.

## Not tried

- ABC_AREA, which maps for area and would give fewer cells, because the ckcnt counter keeps only 47 to 59 ps of setup slack at 400 ps and the sequencer is still changing.
- Fewer threads. The CPU time would fall a little and the wall time would grow.
