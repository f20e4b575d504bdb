# Detector: window stayed high during hold at ss

At ss, window read 0.66 V through a hold that started while a comparison was in progress. At tt it cleared.

Hold pulls reset_n low, which also clocks the window sampler. When busy was high at that instant the sampler drove its output node low, and the 1-fin follower meant to lift that node during hold lost to the sampler's 2-fin pull-down.

The clear device (2 fins) now holds the sampler's second stage low during hold, so the output stage itself drives the flag low. Window stays below 50 uV through hold at tt, ss and ff.
