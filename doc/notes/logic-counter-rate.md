# Logic: ckcnt counter too slow for the top band

The band search and the gain windows count ckcnt (fvco/4) in a free-running 12-bit counter whose gray code the reference domain samples. The increment was written as one 12-bit addition, which synthesis maps to a ripple of half adders. In a trial of the stock flow, with ckcnt stated at 400 ps, its setup slack was -362 ps at the slow libraries. Nowhere was the rate the counter must count at stated.

The ring's fastest ckcnt is at ff on band 31 at dV = +0.25 V, 9.635 GHz divided by 4, a period of 415 ps (vco bench at ff, sign-off run of commit b1e4fd9). At tt and ss the top band gives 585 and 816 ps. The search visits band 31 whenever the target lies in the upper half of the range, so the counter must count every edge at 415 ps. A plain divide-by-2 ahead of it would double the gain's one-count error to 7.2% at N = 6, which the bandwidth rows cannot spare.

Fix:
- The count is three 4-bit stages. Each stage above the first steps on a carry that is registered one edge ahead, when the stages below it read all ones but the last count, so no path crosses more than one stage and every edge is counted. The gray code is registered from the binary count one edge later, which every difference cancels.
- constraint.sdc states ckcnt at 400 ps, the fastest with 4% in hand.

An Icarus run of the counter alone over 9,000 edges, past two wraps of the 12-bit count, read the binary count and the decoded gray code exactly at every edge (work tree of 2026-12-22). The flow bench times the counter at the slow and fast libraries with the 5% derate: in `signoff sim signoff/bafra.toml flow --corner tt` on the work tree of 2026-12-22 the worst setup slack was +44 ps at the slow libraries, in the counter's stages, and +227 ps at the fast ones (routed layout).
