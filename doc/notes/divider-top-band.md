# Divider: wrong count at the top of band 31

- Seen: the vco bench printed `divider_top_ok = 0` at the top of band 31 at tt (6.38 GHz) and at ss (4.53 GHz). At tt fb rose three times in every eight clocks, at spacings of 1, 1 and 6 clocks, so the period is right but the detector would see three edges. The divide-by-4 counted correctly in the same run, and the clock at the divider swings rail to rail. Starting from the divider's whole .ic set gave the same pattern.
- At 3.2 GHz, in every loop run, fb gives exactly one edge per reference cycle.
- Open: the divider's own testbench passes to 24 GHz with an ideal clock of 20 ps edges, so the difference lies in the tap buffer's clock or in the start from the operating point. Not yet found.
