# Sampling lag in the loop model

The open-loop gain that gives the model's bandwidth and margin counts the detector's sampling as half a reference period of delay, e^(-sTref/2), on top of the 0.1 ns divider and detector delay. The step response that is compared with the transistor loop does not use that term. It places each cycle's pump charge on C2 as an impulse one circuit delay after the edge and runs the filter and oscillator exactly between edges. The open-loop gain of that sampled-data form (`sampled_open_loop` in the response module) loses far less phase at the crossover than half a period predicts.

| N | Icp (µA) | Crossover (MHz) | Margin with e^(-sTref/2) (deg) | Margin, sampled-data (deg) | Margin, no sampling term (deg) |
|---|---|---|---|---|---|
| 6 | 14.06 | 9.95 | 62.95 | 66.98 | 67.43 |
| 8 | 18.75 | 9.95 | 62.95 | 66.98 | 67.43 |
| 10 | 23.4 | 9.93 | 62.96 | 66.98 | 67.43 |

All rows use the nominal filter (24 kΩ, 3.25 pF, 0.13 pF), 1.152 GHz/V and the pump current scaled with N. The figures come from the model alone, run from a Python prompt on the package's `Loop.crossover` and `sampled_open_loop`.

At 10 MHz the half-period term costs 4.5 degrees, while the sampled-data loop loses 0.45 degrees to sampling. So the margins that `crossover` gives are about 4 degrees low against the sampled-data model, which errs on the safe side for the margin row. We keep the half-period term in `crossover` because the bandwidth and margin rows were planned on it.

No transistor run has measured the margin yet, so which form is nearer the transistor loop is open. The loop bench's model_error_pct on the phase step will show it, since that comparison uses the sampled-data form.
