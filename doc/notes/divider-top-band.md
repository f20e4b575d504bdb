# Divider: wrong count at the top of band 31

- Seen: the vco bench printed `divider_top_ok = 0` at the top of band 31 at tt (6.38 GHz) and at ss (4.53 GHz). At tt fb rose three times in every eight clocks, at spacings of 1, 1 and 6 clocks, so the period is right but the detector would see three edges. The divide-by-4 counted correctly in the same run, and the clock at the divider swings rail to rail. Starting from the divider's whole .ic set gave the same pattern.
- At 3.2 GHz, in every loop run, fb gives exactly one edge per reference cycle.
- Cause: the last TSPC stage dips at every rising clock edge while its output stays high. The fix, a static flip-flop that retimes fb on the falling clock edge, is in the note "Divider: fb dipped while it stayed high". Why the divider's own testbench with an ideal clock showed no extra edge was not looked into.
