# Detector: operating point failed with a high-gain reset node

An early version, with the flop pull-ups driven straight from the AND node through a 20 kohm load, had no operating point at tt. Gmin and source stepping both failed, with the trouble reported at vbn.

With the flops in reset the AND sees UP and DN near their crossing, and at that gain the reset loop has no stable DC solution to start from.

The AND node now drives the clear devices through an RC delay and an inverter, and its load is 16 kohm. With hold low, the operating point converges at tt, ss and ff.
