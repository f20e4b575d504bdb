# Offset run: seeds read as failing before the pump reference settled

The offset run starts each seed from its operating point and falls back to a supply ramp for a seed whose operating point is not found. The ramp rises in 0.2 ns and the run then settled for six reference cycles (15 ns) before the two measured lags.

At ss and −40 C that is too short. In seed 18 the pump reference node ibcp fell from 0.17 to 0.11 V over the first 15 ns and only then began to rise, so the pump gave no charge in the measured cycles (−0.03 fC a cycle at both lags) and the seed read as failing. Seed 3, which also works from its operating point, read 6.1 uA and −21.9 ps after the ramp against 16.3 uA and −5.1 ps from the operating point. The detector itself worked in both runs. The slow part is the bias block's start after a fast ramp: ibcp reached its final 0.37 V after about 35 ns in seed 3 and was still rising at 45 ns in seed 17.

The fallback now settles for 28 cycles (70 ns). With it seed 3 reads 16.2 uA and −4.9 ps, within 1% and 0.2 ps of its run from the operating point, and seeds 17 and 18 work (16.0 uA and 9.6 uA). A ramped seed costs about 40 s of CPU more at ss. In the loop bench's own offset runs of the kept detector every seed started from its operating point at tt, ss and ff, so the fallback was not used there.

The earlier offset runs at ss in `doc/notes/pfd-latch-mismatch.md` started every seed from a ramp with six settling cycles, so some of their failing or weak seeds may come from this. They were not run again on that design.

## Runs

- Seeds 3, 4, 17 and 18 at ss from a ramp with 6, 16 and 28 settling cycles, with ibcp and the pump's reference nodes written (development copies of the offset deck).
