# Ring: band enables pulled low by leakage at 125 C

At ss and 125 C the ring stopped oscillating in bands 0 and 12, and the output common mode sat 35 mV higher than I·R predicts.

The active-low enable lines were pulled up by 1 MΩ, which gives 0.55 µA. The 192-fin enable switch of bit 4 leaks about 0.4 µA at ss and 1 µA at ff at 125 C, so band_n4 sat at 0.28 V with b4 low. The bit 4 load legs were then half on while the bit 4 tail current was off, and the swing and loop gain collapsed.

We sized the pull-ups as 400 kΩ/2^k, which gives 30 times the switch leakage on every bit. The pull-up current flows through the enable switch together with the unit current, in the same ratio on every bit, and the base unit's source resistor was raised to 48 Ω to keep the same 1.7 mV drop.
