# Detector: window trip points 9 ps apart for the two signs

With the first time-comparison window the trip point was +31 ps when the reference led and -22 ps when the feedback led.

When UP is set first, the decode node under the busy device floats up and charges through that device from busy, which holds busy down and delays the sample. When DN is set first, busy is released from above and rises at once.

A 2-fin rvt device (Nupfirst) now lifts that node from the rail while UP is high. The two trip points are within 2.5 ps of each other at tt.
