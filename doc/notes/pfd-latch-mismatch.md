# Detector: flops stop clearing under mismatch

With a 15 mV sigma threshold offset on every transistor of the receivers, detector, pump and bias, the offset run at tt gives a usable zero crossing of the pump charge in only 3 of seeds 1 to 20 (5, 11 and 18, at -16.2, -46.7 and +8.3 ps). In the other 17 the charge does not rise with the feedback lag, or crosses zero hundreds of picoseconds out, or the pump does not source with UP held. Most of them carry a steady differential current of several microamperes, flat against the lag, so one flop stays set through the whole run. The first pump and the unit pump of the pump mismatch note fail in the same way, so the pump is not the cause. The matched part (seed 0) gives -0.9 ps.

Seed 9 shows the mechanism. DN never cleared, so the pump sank 17 µA from vcp for the whole cycle and UP pulses only rode on top of it. With the same seed applied to one block at a time, only the DN flop's own offsets broke it, and of those only the master load Nmloadn (-20.3 mV) was needed. With that single device offset the DN flop still sets, but the reset does not flip its master back.

The master is a CML latch whose PMOS loads are biased on vbp by the replica loop, at the same weak-inversion density as the tails. One load's offset changes its current by about 45%, so the two outputs of the latch no longer sit at the same levels and one state is much stronger than the other. The 1-fin clear (38 µA against the 20 µA master) then cannot move the latch far enough in the 50 ps reset for it to regenerate into the cleared state.

## What the latches need

- Loads whose level does not hang on one device's threshold. A resistor of the kit's kind beside each PMOS load, carrying most of the current at the low level, with the same resistor in the replica, cuts a load's error to the PMOS share.
- A clear that wins by a wide margin over the strongest hold pair that mismatch can make, in both flops.
- A re-run of the offset run at tt to count the failing seeds, then the window trip points, which move with the load bias (busy is charged by a PMOS on vbp).

None of this is built yet. Until it is, the offset run's worst seed is a part that never locks, and the loop bench's worst-seed run cannot show a static phase error.

Runs: `bafra.offset.offset_run` at tt, seeds 0 to 20, every device drawn, once with the first pump and once with the unit pump (the figures above). The first pump's deck for seed 9 with the offsets cut to one block at a time, then to the eight master devices of the DN flop, then to Nmloadn alone.
