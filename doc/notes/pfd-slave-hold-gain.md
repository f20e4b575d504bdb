# Detector: slave lost its state at ss

At ss (0.665 V, 125 C) UP and DN drifted to a balanced level during every clock-low phase and the detector gave 800 ps pulses at zero offset. The design was correct at tt.

The slave hold pair had 4 fins at 10 uA a fin. Its loop gain through the PMOS loads fell below one at ss, so the slave stopped being a latch while its clock was low.

The hold pair now has 8 fins (5 uA a fin), as the master hold pair already had. Both flops now work at ss, with 66 to 73 ps minimum pulses.
