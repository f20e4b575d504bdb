# Logic: gain windows start after 64 cycles of force

The calibration plan waits 8 reference cycles (20 ns) after each forced setting before it counts for 256 cycles. The filter testbench brings the forced lines within 2 mV of their taps in 110 to 132 ns at tt, 159 to 194 ns at ss and 70 to 84 ns at ff (note "Filter force settling"), so 20 ns is far too short.

The logic bench's analog model takes the forced lines as one time constant, the slowest of those settling times over 3.9 (50 ns at ss). The first window follows a 0.2 V differential step from the preset and the second a 0.4 V step, and both shortfalls narrow the measured difference. We ran the model alone through both windows at the band each set picks for N = 8 and compared the counted difference with the model's own gain:

| Settling cycles | tt | ss | ff | Lock time added |
|---|---|---|---|---|
| 8 | -4.6% | -8.0% | -2.1% | 0 |
| 32 | -0.8% | -2.4% | -0.1% | 0.12 us |
| 64 | -0.1% | -0.5% | 0.0% | 0.28 us |

With 8 cycles the trim would set the pump 8% high at ss, a large share of the 28% bandwidth stack. The sequencer's FORCE_SETTLE parameter is 64 cycles. The longest lock of the logic bench over every N and the band-step sweeps is 2.71 us at ss, against the specification's 3 us, so the architecture's 2.3 us lock budget no longer holds. Every trimmed code in the bench is within 6% of the code from the model's own gain.

Not run: the filter on transistors with the sequencer's own timing. The time constant comes from the filter testbench's settling figures, not from a fit to its waveform.
