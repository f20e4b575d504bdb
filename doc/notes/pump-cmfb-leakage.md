# Pump: common-mode injectors leaked a differential current

With 20 nm injectors and sinks of 0.5 to 1 µA, the idle pump moved 10 nA from the higher line to the lower one at dV = 0.2 V, about 1.4 ps of static phase error at tt.

The two lines sit at different voltages, so the drain-voltage dependence of the injector and sink currents does not cancel, and a 20 nm cascode only has a gain near 20.

Injectors, sinks and their cascodes are now 100 nm long and the standing sink is about 0.4 µA. The idle differential current is 2.6 nA at dV = 0.2 V at tt. We accepted the slower downward common-mode slew that comes with the smaller sink (45 mV in 0.55 µs).
