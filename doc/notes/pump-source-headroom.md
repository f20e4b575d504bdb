# Pump: pump-up current fell at the top of the line range

With 8-fin 20 nm sources and 6-fin switches, the current sourced into a line at 0.475 V was 4% below its value at 0.25 V. The up against down mismatch at dV = ±0.25 V was 2.9% at code 30 and 6% at code 63.

Only 0.225 V sits between vdd and the top line. The PMOS source kept about 0.15 V, sat at the edge of saturation and followed the switch as the line rose.

The sources are now 32 fins at 60 nm, in weak inversion, and the switches 16 fins at 30 nm, which lowers the switch tail and leaves more drain voltage to the source. The mismatch is 1.2% at code 30 and 2.3% at code 63 at tt. Super-low-threshold switches were tried and dropped, because the lower tail let the top line drive the off switch backwards and the idle leakage grew.
