# Sampling lag in the loop model

## Failure

The model's bandwidth, margin and jitter came from a continuous open-loop gain that counted the detector's sampling as half a reference period of delay, e^(-sTref/2), on top of a fixed 0.1 ns divider and detector delay. The loop bench's model_error_pct compared the settling run with a different form, the sampled-data step response, which had no half-period term and kept the same fixed 0.1 ns. On the same step the two forms differed by about 12%, so model_agreement did not test the model behind the other rows, and neither form used the delay of the run it described.

## Cause

The half-period term belongs to a detector whose error is held for a whole period. A charge pump delivers each cycle's error as a pulse a few picoseconds wide right after the edge, which is an impulse, so the only lag is the loop delay and the aliases of the forward gain. At 10 MHz the half-period term cost 4.5 degrees of margin, while the sampled-data loop loses 0.45 degrees to sampling.

## Fix

One model, `Loop` in `bafra/model/loop.py`, is now the sampled-data loop. Each edge's offset puts the charge icp times the offset on C2 one loop delay later, and the filter and oscillator run exactly between edges. Everything comes from it:

- bandwidth and margin, from the sampled open-loop gain at z = e^(j2πf/fref), which is the forward gain summed over the reference harmonics (a unit test checks this against 8001 terms of the sum)
- the noise transfers, as the time-averaged output PSD of a sampled loop, in which each source is also folded from the sidebands of the reference harmonics and carried by the loop's correction (a unit test runs the state equations with an oscillator tone at 3 MHz, 403 MHz and 795 MHz and finds the output at the image within 2% of the transfer)
- the step response that the loop bench compares with its settling run.

The delay is always the run's own. The model bench uses its divider delay plus its detector's reference-to-UP delay at each N. The loop bench uses the settling run's reference-to-UP delay for the comparison, since its behavioural divider adds none, and adds the divider delay of the worst part's oscillator run at the lock voltage for the seed bandwidths. The continuous forward gain stays only for the synthesis bench's published example, which states its filter on a loop without sampling.

## Figures

Nominal filter (24 kΩ, 3.25 pF, 0.13 pF), 1.152 GHz/V, pump current scaled with N and a loop delay of 85 ps. These come from the model alone, run from a Python prompt on `Loop.crossover` and `continuous_crossover`.

| N | Icp (µA) | Crossover, sampled (MHz) | Margin, sampled (deg) | Margin, continuous with e^(-sTref/2) (deg) | Margin, continuous without it (deg) |
|---|---|---|---|---|---|
| 6 | 14.06 | 9.98 | 67.02 | 63.01 | 67.48 |
| 8 | 18.75 | 9.98 | 67.02 | 63.01 | 67.48 |
| 10 | 23.44 | 9.98 | 67.02 | 63.01 | 67.48 |

The step response hardly depends on the delay at this size. With the settling run's synthetic trace of the unit tests, a model with no delay instead of 60 ps reads 0.3% and one with 1 ns reads 5.5%.
