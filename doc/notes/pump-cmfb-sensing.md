# Pump: common-mode loop settled 60 mV low with the lines apart

The first loop, two undegenerated slvt pairs with single-fin 100 nm injectors, recovered only 37 mV of a 50 mV common-mode step in 1 µs. A second version with one shared tail held 0.35 V at dV = 0 but settled at 0.29 V with dV = 0.2 V.

The weak injectors could not charge the 6.76 pF lines, and the subthreshold pairs saturate at the ±0.1 V each input sees. With a shared tail the higher line takes the whole tail current, so the loop sensed the larger line instead of the mean.

The loop now has two separate pairs (vcp against vcm, vcn against vcm) with 60 kΩ of degeneration in each source, a mirror load driving cascoded injectors, and cascoded fixed sinks. The trip point stays at vcm for dV = 0 and 0.2 V, and a 50 mV step settles to 1 mV in 160 ns at tt.
