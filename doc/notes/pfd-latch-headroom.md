# Detector: latches stopped short of the CML low level

The first flop had lvt clock pairs and 4-fin slvt data pairs. Its outputs settled at 0.49 V instead of 0.45 V, and the falling output crawled over its last 50 mV, so UP and DN reached only 0.64 V of differential peak before the reset pulled them back.

At 0.7 V the data pair sits on the clock pair with its drain at the low level, so it works in triode with a few tens of millivolts across it, and its current fades as the output falls. The replica, a load and a tail alone, also read 0.445 V while the latch tails sat at a lower drain voltage and carried less current.

We now use rvt clock pairs (8 and 16 fins) that switch fully on 0.25 V of swing with a small drop, lvt data and hold pairs at 5 to 7 uA a fin, and a 7 kohm resistor in the replica that sets its tail at the latch tail voltage. The low level is 0.45 V at tt, and UP crosses about 12 ps after its clock.
