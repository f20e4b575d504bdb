# Start-up from a supply ramp

The start-up bench (`benches/startup.py`) shows that the bias cell and the ring start by themselves when the supply comes up, as they must in silicon. It needs no operating point, so the cold corners that stop the oscillator decks do not stop it.

## Bench

- vdd ramps from 0 V to the corner's supply in 20 ns. pd is held low through a 200 ohm pin resistance for the whole run.
- ibcp ends in a copy of the pump's reference input (16-fin device, 4-fin lift follower and its one-fin load), through a 0 V meter. ibring ends in the ring's own bias cell, or in the whole oscillator in the ring run. vcp and vcn follow vdd/2 from controlled sources, so the ring sits at dV = 0.
- In the ring run ck0 to ck270 carry 10 fF, ckcnt 2 fF and fb 0.36 fF for its receiver's input, and each of them also carries the 0.15 fF wire load. Without the fb and wire loads the run stopped at tt on an fb edge (see the note on the start-up ring run's stop at an fb edge).
- The bias run lasts 400 ns with a 50 ps step and averages its last 20 ns. The ring run (oscillator at band 11, N = 8) lasts 32 ns with a 3 ps step, and its figures come from the last 6 ns.
- Both transients use `uic`. The only start state is 50 mV on ring node p1 at time zero, which ngspice applies only then. It is the asymmetric kick, and the matched ring would otherwise start only from round-off.
- The reference is the operating point of the bias run's own deck on a steady supply. bias_started is 1 when ibcp and ibring after the ramp are within 2% of it and vcm and vbn within 5 mV.
- ring_started is 1 when ck0 swings more than 0.8 vdd and crosses vdd/2 rising at least 4 times in the last 6 ns.

The bench also runs the steady-supply operating point with the threshold offsets of seeds 1 to 20 on every transistor of the bias cell, and prints the mean, sigma and worst deviation of ibcp and ibring. These figures are discussed in the note on the pump reference's offsets.

## Results

Schematic netlists of commit 680ea78. The three corners were run with `python3 benches/startup.py --corner C`, the crossings through signoff's environment variables with a header written by hand (model card, temperature, supply, rscale = cscale).

| Run | Models, supply, temperature, passives | ibcp (µA) | ibring (µA) | vcm (V) | vbn (V) | bias_started | ring_started | f at band 11 (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 0.7 V, 25 C, x1 | 9.797 | 40.83 | 0.3500 | 0.3371 | 1 | 1 | 3.207 | 110 |
| ss | ss, 0.665 V, -40 C, x1.2 | 7.406 | 24.97 | 0.3324 | 0.3389 | 1 | 1 | 2.207 | 78 |
| ff | ff, 0.735 V, 125 C, x0.8 | 13.35 | 74.93 | 0.3679 | 0.3466 | 1 | 1 | 5.223 | 105 |
| ss hot | ss, 0.665 V, 125 C, x1.2 | 7.909 | 42.51 | 0.3329 | 0.3456 | 1 | 1 | 2.362 | 98 |
| ff cold | ff, 0.735 V, -40 C, x0.8 | 12.76 | 43.30 | 0.3674 | 0.3324 | 1 | 1 | 4.778 | 114 |
| ff hot, low supply | ff, 0.665 V, 125 C, x0.8 | 11.98 | 66.50 | 0.3330 | 0.3347 | 1 | 1 | 5.072 | 120 |
| ss, fast passives | ss, 0.665 V, -40 C, x0.8 | 10.56 | 44.64 | 0.3334 | 0.3741 | 1 | 1 | 4.958 | 98 |
| ff, slow passives | ff, 0.735 V, 125 C, x1.2 | 8.931 | 45.80 | 0.3670 | 0.3041 | 1 | 1 | 2.367 | 104 |

In every run the values after the ramp agree with the steady-supply operating point to within 0.01%, so the bias settles well inside 380 ns of the ramp's end. The CPU time includes the 20 offset seeds.

Not run: a ramp with pd high and then released, a slower ramp than 20 ns, and any band but 11.

The ring reference has since been rebuilt from unit banks. Its supply-ramp runs at tt, ss and ff are in the note on the ring reference's offsets.
