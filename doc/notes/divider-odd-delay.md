# Divider: fb delay alternating at odd N

- Seen: at N = 7 and 9 the clk-to-fb delay alternated between consecutive fb periods, by 1.2 ps at tt and 1.5 ps at ss (`benches/dev/divider_tb.sp`).
- Cause: the counter's first divide-by-2 shared the divider's evaluate foot, so its own switching loaded the foot on every other clock edge. At odd N that edge falls on alternate fb edges.
- Fix: the first counter stage has a foot device of its own (71 FinFETs in all). A check at ss, 6.5 GHz, N = 7 gave 24.30 and 24.28 ps. With `benches/dev/divider_tb.sp` at tt and 3.2 GHz, consecutive fb periods at N = 7 now differ by 0.1 ps (ratios 7.00016 and 6.99984), and the clk-to-fb delay is 17.4 to 18.6 ps over N = 6 to 10.
