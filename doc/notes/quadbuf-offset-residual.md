# Quadrature buffer: threshold offset still moves the rising edge

AC coupling into a self-biased inverter removes the static part of a threshold offset, but not all of its effect on the edge. A 15 mV delvtrand on one device of the inp path moves the quadbuf output edges as follows (measured with benches/dev/quadbuf_tb.sp at tt, 3.2 GHz sine):

| Device | Rising edge | Falling edge |
|---|---|---|
| Nstage1_n | −1.80 ps | +0.69 ps |
| Nstage1_p | +0.53 ps | −1.70 ps |
| Nstage2_n | +0.37 ps | −1.05 ps |
| Nstage2_p | −1.00 ps | +0.34 ps |

The root sum of squares on the rising edge is 2.2 ps, or 2.5 degrees at 3.2 GHz (2.7 ps at ss, 1.9 ps at ff, 1.9 ps for the tapbuf at tt). The replica devices of the inn path move it by less than 0.01 ps. Two effects remain:
- The self-bias balances the mean of the gate node against the mean of the first-stage output. Once that output is a square wave its mean follows the duty cycle with a gain of only about VDD/(π·A), near 2 for the 0.1 V gate amplitude, so about a third of the trip-point shift survives.
- The offset changes the current of the device that makes the edge, and the edge moves by that fraction of the stage delay.

We tried a regular lvt first stage (2.4 ps for the input nmos alone) and cross-coupling capacitors between the inp and inn paths (the delay grew from 50 to 62 ps and the sensitivity did not fall). The slvt first stage is kept.

This is not fixed in the first cut. Two buffers enter every quadrature spacing, so the buffers alone give about 3.5 degrees sigma against the 0.7 degree budget. The offset term only falls as one over the square root of the instance count of the edge-making devices, which the 8-instance limit per cell does not allow. A trim or a different split of the budget is needed.

The cell has since been replaced by the differential converter in its own note. No limit on instances per cell exists, and the replacement splits its edge-making devices into unit instances.
