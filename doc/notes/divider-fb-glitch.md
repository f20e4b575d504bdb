# Divider: fb dipped while it stayed high

fb is now driven by a static master-slave flip-flop (div_retime) that samples the last TSPC stage on the falling edge of the divider clock. It rises and falls once per N clocks, rail to rail, half a clock later than before.

## What was seen

While fb was high for three clocks at N = 8, it dipped at each of the two rising clock edges inside that time. At tt, band 31 and dV = +0.25 V (6.38 GHz) the old fb crossed vdd/2 three times in every eight clocks, at spacings of 1, 1 and 6 clocks. This came from a development run of the oscillator deck (`oscillator.deck` at 3 ps, 6 ns, outside signoff).

## Cause

The output stage of a TSPC flip-flop pulls q low through the clock device and the device driven by y. At a rising clock edge y is still precharged high, so when q must stay high both devices conduct until y has discharged, and q dips. The divider still counts right, because each next stage only samples its input while the clock is low.

## Fix

- The last stage's output (`last`) still feeds the far latch of the feedback path, so the count is unchanged.
- div_retime samples `last` while the clock is high and passes it on while the clock is low. `last` dips only just after the rising edge and has settled long before the falling edge, so fb never sees a dip.
- The flip-flop makes its own two clock phases with two 1-fin inverters, so it adds 2 fins to the divider clock load. It adds 24 FinFETs to the divider (95 in all).
- The loop sees fb half a clock later (about 0.16 ns at 3.2 GHz). At a 10 MHz crossover this costs about 0.6 degrees of phase margin.

## Check

A development run at ff, band 31 and dV = +0.25 V (9.89 GHz, 40 clocks at 2 ps) gave fb rising edges every 8 clocks at 0.2, 0.5 and 0.8 of vdd once the divider had entered its cycle, and fb spanned -0.01 to 0.76 V. In the same run `last` crossed 0.5 of vdd twice and 0.8 of vdd three times in every fb period. That run started the buffers' coupled inputs at their trip point, and its first fb period was 6 clocks. The vco bench starts them centred on the ring's swing and judges the count from the first whole period of N clocks (note "Oscillator runs: CPU time of the vco bench").

The vco bench now counts fb and ckcnt at the three levels at both ends of every band (`divider_ok`, `count_ok`). The loop bench was not run with the new divider.
