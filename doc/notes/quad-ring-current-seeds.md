# Quad bench: the ring loses its swing in 4 of 20 seeds

With threshold offsets on every transistor of the oscillator and the bias block, seeds 3, 4, 7 and 18 of the quad bench leave the ring with little or no swing at band 11 and the dV chosen for the matched part (tt, schematic).

| Run | Seed 3 | Seed 4 | Seed 7 | Seed 18 |
|---|---|---|---|---|
| quad bench, CML first-stage buffer | outputs stuck near mid-rail | stuck | stuck | stuck |
| quad bench, AC-coupled buffer | 2.84 GHz, spacings 148/31/147/33 degrees | 2.52 GHz, error 11.7 degrees | phases out of order | phases out of order |

At ff only seed 7 loses its swing, and it runs at 4.9 GHz with spacings of 145, 48, 129 and 38 degrees.

The AC-coupled buffer still toggles on a small ring swing, so these seeds show up as huge spacing errors or lost phase order rather than as stopped outputs. The bench leaves a seed out of `seeds` and counts it in `seeds_broken` when an output stops or the phases lose their order, and keeps it in `error_deg` otherwise.

We split seed 3's offsets by block and reran it with the CML first-stage buffer (tt, band 11, dV = 0, 5 ns):
- ring cells alone: p1 swings 0.41 to 0.66 V, as in the matched part;
- the ring's band and steering bias (ring_bias) alone: 0.58 to 0.68 V;
- the bias block alone: 0.63 to 0.66 V, with ibring at 0.25 V against 0.31 V matched.

The cause is therefore the current reference and its mirrors, not the ring cells or the buffers. The bias core and the ring bias run 2-fin devices at weak-inversion densities, so 15 mV moves the ring current by tens of percent and two unlucky draws together leave the cells below the gain they need to oscillate. The frequency of the healthy seeds spreads from 2.77 to 3.76 GHz at the same band and dV for the same reason.

This is not fixed here, since the bias block and the ring bias are outside the buffer. The fix belongs with case V3 of the design review (Review of the corners plan), which asks for unit instances or degeneration on every device that sets a current. The quad bench will show it: `seeds_broken` must be 0 and `error_deg` must come from 20 seeds.
