# Ring: stage delay set by one tail device's threshold

The switching tail of each cell was a single 252-fin nmos_slvt device in weak inversion, at about 1.5 µA a fin. There a 15 mV threshold offset moves the tail current by roughly a third, and with it the delay of that stage alone, so it moves the quadrature spacing more than any other ring device.

We built the switching tail from four 63-fin units, each with its own 160 Ω source resistor, and gave the bias line's 14-fin diode 720 Ω so that the mirror ratio holds. Each unit draws its own offset, so one unit's error is a quarter of the current and is further cut by the degeneration (gm·R near 0.45 in band 11 at tt, estimated from the weak-inversion gm). The estimated drop is 15 mV in band 11 at tt and 53 mV in band 31 at ff. The cross-coupled tail was left as one device, because its share was small.

## Measurement

Loaded ring with the quadrature and tap buffers at tt, dV = 0, ideal ibring at the bias block's 40.8 µA, one run with no offset and one with delvtrand = 15 mV on the named device of cell 1. The spacing is taken from the eighth rising crossing of stage 1 and stage 3 (ring nodes), and of ck0 and ck90 at VDD/2 (buffer outputs).

| Device with 15 mV | Ring | Band | Frequency | Ring spacing shift | Buffer spacing shift |
|---|---|---|---|---|---|
| Ntail_switch (252 fins) | before | 11 | 3.21 GHz | 0.37° | 2.0° |
| Ntail_cross (108 fins) | before | 11 | 3.21 GHz | 0.21° | 1.1° |
| Ntail_switch0 (one 63-fin unit) | after | 13 | 3.23 GHz | 0.07° | 0.37° |
| Ntail_cross (108 fins) | after | 13 | 3.23 GHz | 0.45° | 0.69° |

With four units each drawing 15 mV sigma, the switching tail gives about 0.13° sigma at the ring nodes and 0.74° at the buffer outputs, against 0.37° and 2.0° for the single device. The cross-coupled tail now carries the larger share and is the next one to split if the quadrature row needs it. Note that these are single offsets in a deterministic run, not a seeded mismatch run.

## Cost

| | Transistors in the ring | Resistors and capacitors in the ring |
|---|---|---|
| before | 79 | 124 |
| after | 97 | 168 |

One oscillator run of the vco bench (tt, 6 ns at 3 ps steps, buffers, taps, divider and bias block) took 28.6 s of CPU before (band 11, 3.21 GHz) and 26.3 s after (band 13, 3.23 GHz), so the added devices cost no measurable time there.

The cell's tails and switching pairs were later split further: the cross tail into nine 12-fin units, the switching tail into twelve degenerated 21-fin units and each switching device into eight 20-fin units (Quad bench: quadrature over 20 mismatch seeds).
