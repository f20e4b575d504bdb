# Quadrature buffer: differential self-biased converter

One buffer now serves one ring stage and makes both of its outputs. Stage 1 gives ck0 and ck180, stage 3 gives ck90 and ck270, and stages 2 and 4 carry the same cell as a dummy with 10 fF on each output. Every ring node therefore sees one coupling capacitor and one tap buffer.

| Port | Use |
|---|---|
| inp, inn | ring stage outputs |
| outp, outn | CMOS outputs, outp in phase with inp, each driving 10 fF |
| vbn | not used by this cell |

## Design

- Both inputs are AC-coupled (4 fF) into a self-biased inverter with 200 kΩ from its output to its gate. Each inverter is eight 1-fin units of each type, so one unit's 15 mV moves the trip point by an eighth as much as one device would.
- A cross-coupled inverter pair of two 1-fin units a side joins the two first-stage outputs. It regenerates where the complementary signals cross, so each output edge depends on both paths and arrives steeper at the second stage. It is a quarter of the first stage and cannot hold a state against the self-bias at DC.
- The second stage is three units of 2 fins per type on each output.

The self-bias pulls the gate's mean back to the trip point through the duty cycle of the first-stage output. A trip-point shift ΔV therefore moves the edge by about ΔV / (S + 2·f·VDD), where S is the slope at the gate. At 3.2 GHz and 0.7 V the second term is 4.5 mV/ps, more than the 4.1 mV/ps differential slope of the ring at band 11. A DC-coupled differential pair would see the ring's slope alone and needs near 100 units a side to reach 0.3 ps, so the coupling capacitor stays.

The 200 kΩ resistor sets how fast the gate bias recovers from the state that the ring's .ic leaves. With it the spacings of a matched run at tt are within 0.03 degrees of their final values after 2.2 ns, against more than 4 ns with 500 kΩ.

## Attempts

Each figure below is the rss over every unit of one output path of the rising-edge shift for 15 mV on one unit. It comes from a development deck of one buffer (schematic), not kept in the tree, driven by two 0.105 V sines at 3.2 GHz about 0.555 V through 900 Ω and 60 fF, which gives the ring's 4.1 mV/ps differential slope, with 10 fF on each output.

| Version | Instances | Rising edge, rss |
|---|---|---|
| CML first stage (two 4-fin units a side, 60 µA, 5 kΩ), then AC-coupled inverters of four 1-fin units and an output stage of two 3-fin units | 29 | 1.47 ps |
| AC-coupled inverters of eight 1-fin units, no CML stage | 44 | 1.15 ps |
| the same with the cross-coupled pair (kept) | 52 | 0.84 ps |
| the same with a middle inverter stage of four 1-fin units | 68 | 0.77 ps |

The CML first stage was meant to raise the slope at the converter input and leave its own offset as a DC level for the coupling capacitor to remove. The ring's 0.2 V differential swing drives the pair into limiting, so its offset moves the crossing of a clipped waveform instead, and each of its four units still moved the edge by 0.53 to 0.56 ps. A degenerated pair that stays linear over that swing keeps a gain near 1 at 0.7 V, which is no better than coupling the ring directly. The middle stage was dropped because it costs 16 instances a buffer in every deck that carries the oscillator for an 8% gain.

In the kept version the first-stage units move the edge by 0.02 to 0.17 ps each, the cross-coupled units by 0.03 to 0.18 ps and the second-stage pmos units by 0.26 ps. The second stage's pmos is left large because its input still rises slowly, and a third stage would be the next step if the buffers come to dominate.

The four buffers draw 0.76 mA at tt (190 µA each from the development deck), 0.53 mW against the 1.2 mW budget. The oscillator with bias and divider draws 2.27 mW at 3.19 GHz (band 11, tt, matched).
