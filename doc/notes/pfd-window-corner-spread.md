# Detector: window trip point followed the RC corner

With busy pulled up by a 16 kohm resistor onto 1.5 fF, the trip points were +11 and -13 ps at ff and +43 and -38 ps at ss, against about 25 ps at tt.

The delay was an RC product, and rscale and cscale move together, so it ran from 0.64 to 1.44 times its typical value before the device speed was added.

Busy is now charged by a 3-fin PMOS on vbp, whose current the replica loop holds near 20 uA, onto 1.3 fF. The trip points are +14/-13 ps at ff, +24/-23 ps at tt and +31/-28 ps at ss. The remaining spread comes from the capacitor and the device delays.

This PMOS pull-up was later replaced by a resistor onto a gate (Detector: window trip point over the locked corners), and the gate is now a PMOS on VDD (Detector: window trip point spread over the corners).
