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

The middle stage was also tried in the whole oscillator (quad bench at tt, four group seeds). The buffer groups gave 1.21 degrees sigma a spacing together against 1.25 without it, and the run took 26% more CPU, so the cell stays without it.

## Block bench

`benches/dev/quadbuf_tb.sp` at tt (0.25 V sine through 1 kΩ, schematic) gives these figures for the kept cell. The first cut gave 2.2 ps on the same bench.

| Figure | Value |
|---|---|
| delay at 3.2 GHz, rising and falling | 23.7 ps, 23.5 ps |
| duty cycle at 3.2 GHz | 49.9% |
| output edges, 20 to 80% | 24.3 ps rising, 20.4 ps falling |
| supply at 3.2 GHz | 160 µA |
| input charge capacitance at 3.2 GHz | 1.44 fF on each input |
| rising-edge shift for 15 mV on one unit | first stage 0.02 to 0.14 ps, cross-coupled pair 0.03 to 0.14 ps, second stage 0.03 ps nmos and 0.24 ps pmos |
| rss over every unit that moves outp | 0.72 ps |
| highest frequency with a rail-to-rail output | 12 GHz |

At 1.7 GHz the coupling leads the input by a little more than the buffer's delay, so the output edge comes 0.05 ps before the input crossing (the bench prints this as a delay of one period, 588 ps). The lead is the same for the four outputs.

The four buffers draw 0.64 mA at tt from that bench, 0.45 mW against the 1.2 mW budget. The oscillator with bias and divider draws 2.27 mW at 3.19 GHz (band 11, tt, matched, from a single oscillator run).

The dummy buffers on stages 2 and 4 and the dummy tap buffers on stages 2 to 4 were later replaced by a series R and C of their measured input load, and the buffer's first stage, latch and output stage were split into more units (Quad bench: quadrature over 20 mismatch seeds).
