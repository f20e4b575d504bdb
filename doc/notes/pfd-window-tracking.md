# Detector: window trip point over the locked corners

The window flag is set when busy, released by the first flop to set, crosses the sampler threshold before reset_n falls. Busy is now pulled up by Rbusy (23.5 kΩ, the kit's resistor) onto the gate of a 6-fin 100 nm NMOS (Nbusycap) instead of the kit capacitor. Nupfirst has 4 fins instead of 2.

## Why the trip point moved

Busy used to be charged by a 3-fin PMOS on vbp onto 1.3 fF. The replica loop sets that PMOS to the tail current, and the tail current comes from the constant-gm core, which in weak inversion is proportional to absolute temperature over R. The capacitor follows cscale. At ss (-40 C, passives 1.2) the ramp was therefore about 1.85 times slower than at tt, and at ff (125 C, passives 0.8) about twice as fast, before any device delay was added.

The resistor's current does not depend on temperature, and a gate capacitance does not follow cscale, so the busy ramp now follows rscale (0.8 to 1.2) and the device speed only. Both signs were also 4 to 6 ps apart at ff and ss with the resistor, with the UP side slower, because a leading UP releases busy together with the decode node under it. The wider Nupfirst charges that node from the rail.

## Results

Trip points at the detector inputs, from the detector bench (`benches/detector.py`, matched devices, feedback lag stepped by 2 ps a cycle, so each figure is the middle of a 2 ps bracket).

| Busy pull-up | Load | tt up/down | ss up/down | ff up/down |
|---|---|---|---|---|
| 3-fin PMOS on vbp | 1.3 fF | 25.0 / 23.1 ps | 53.0 / 49.0 ps | below 12 ps |
| 16 kΩ, Nupfirst 2 fins | 6-fin gate | 21.6 / 19.8 ps | 28.9 / 23.2 ps | 17.5 / 14.9 ps |
| 24 kΩ, Nupfirst 2 fins | 6-fin gate | | | 26.9 / 23.0 ps |
| 21 kΩ, Nupfirst 4 fins | 6-fin gate | | | 19.8 / 19.8 ps |
| 22.5 kΩ, Nupfirst 4 fins | 6-fin gate | | 36.8 / 33.0 ps | 19.8 / 23.0 ps |
| 23.5 kΩ, Nupfirst 4 fins (built) | 6-fin gate | 29.0 / 26.8 ps | 39.0 / 34.9 ps | 21.5 / 23.0 ps |

The first row's ff run only swept down to 12 ps, where the flag was already set. Every row meets the 20 to 40 ps of the lock rule at both signs only in the last one, and with little to spare: the UP side sits about 1 ps inside the window at both ss and ff, which is the bench's resolution.

## Open points

- The margin is about 1 ps at both ends. A wider margin needs a ramp that does not follow the resistor either, for example a current made from a capacitor switched at the reference rate.
- Mismatch moves the trip point: the gate capacitor, the sampler and the decode devices each draw their own offset. The detector bench runs matched devices, and no mismatch run of the trip point was made.
- The crossings (ss at 125 C, ff at -40 C, ff at 125 C and 0.665 V, the passives against the transistors) were not run.
- At ss the operating point of the detector deck is not found, so the bench ramps the supply from 0 V at every corner and lets six reference cycles pass before the sweep.
