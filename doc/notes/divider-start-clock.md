# Divider: first fb period after the .ic start at ff

The vco bench at ff (0.735 V, 125 C) read `divider_ok = 0` at band 0, dV = -0.25 V (2.07 GHz). Its run of 11 ring periods after the .ic start held one whole fb interval, and that interval was 7.06 ring periods long.

## What the runs showed

The same deck was run for 30 ring periods instead of 11 (development run outside signoff, schematic, 3 ps step). fb rose at 0.38, 7.44, 15.44 and 23.45 periods, so the intervals were 7.06, 8.00 and 8.00 periods at 0.2, 0.5 and 0.8 of vdd alike. ckcnt read 3.91, 3.98 and then exactly 4 periods. The divider therefore counts 8 at this band and temperature, and only its first period after the start is short. It is a start artifact, not a miscount, and the divider cells were left as they are.

The divider start (`DIVIDER_START` in the oscillator runs) is a state of the N = 8 cycle with the clock low. The ring start put stage 1 high, and the tap buffer then drove the divider clock high in the operating point (0.999 vdd at tt and ff), so the dynamic stages began in their evaluate phase from a state meant for the other phase. At tt the first period still held 8 clocks, while at ff one clock was lost.

## Fix

The ring now starts with stage 1 low (every stage's start level inverted), so the clock starts low as the divider state assumes. From that start the same ff deck gave fb at 0.90, 8.94 and 16.94 periods, that is 8.04 and 8.00 periods, and ckcnt 3.93, 3.99, 4.00 and 4.00 periods (20-period run, 5 ps step, development run outside signoff).

The check itself is unchanged. It still judges fb from its first interval of exactly N ring periods, and a run whose only interval is wrong still fails.

The loop bench and the quadrature runs take the same start from the oscillator module, so their first fb edge moves by about half a ring period. The loop's preset measures that edge from the same start, so it follows.
