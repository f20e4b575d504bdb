# Detector: charge-integrating window discriminator

The first window discriminator steered an XOR of UP and DN into a capture node and compared the node with an inverter threshold. At zero offset the node already fell by the equivalent of 40 to 50 ps of XOR current, more than the 25 ps it had to resolve, and a long event could not pull it below 0.45 V.

Both flops switch together at every reset and, near lock, at the rising edges too, and during each shared transition half the tail current flows into the node. The floating stack nodes also shared their charge with it, and one of them clamped it through its own bypass device.

The window is now a time comparison. Busy rises about 25 ps after the first of the two flops is set, and a falling-edge TSPC sampler clocked by reset_n reads busy when the second flop is set. No charge is integrated, so shared edges cost nothing.
