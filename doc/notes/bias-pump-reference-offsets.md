# Threshold offsets in the pump reference and the ring reference

The bias cell makes the pump's reference current ibcp as vcm across Rcp (34.7 kohm × rscale), which the OTA holds at vres through the pass device, and a copy of the pass device sends it to the pump. Every device of that chain ran in weak inversion, so one device's 15 mV threshold offset moved ibcp by tens of percent while the trim measures only the oscillator gain.

## Design

- The OTA's input pair is 8 one-fin slvt units a side, so the pair's offset falls to 15 mV × √(2/8) = 7.5 mV.
- The OTA's PMOS load is 2 one-fin units a side on a shared 20 kohm source resistor a side. At 2.5 µA a side the 50 mV drop refers a load offset to the input at about 0.4.
- The pass device and the ibcp source are 8 one-fin units each, and each bank has its own 15 kohm source resistor (0.15 V at 10 µA).
- The degeneration is set by the headroom of the ibcp source and of the OTA's output. The pump's unit code reference puts ibcp at 0.365 V at ss and -40 C, which leaves the source 0.14 V below its resistor. The two resistors sit in the same ratio to Rcp, so the drop tracks vdd/2 and not rscale.

The cell now has 54 transistors where it had 24. The oscillator deck at tt, band 11, dV = 0 took 63.1 s of analysis time against 55.1 s with the old cell, for the same 4008 time points and 15.5k iterations. The vco bench at tt (`signoff sim signoff/bafra.toml vco --corner tt`) with the new cell gives fmin 1.2945 GHz, fmax 6.3818 GHz and 6.62% overlap with all 32 bands working, as before, and printed cpu_s = 1891 with other benches sharing the machine.

The block testbench `benches/dev/bias_tb.sp`, pointed at this cell's netlist and set by hand for each corner, still starts from its 1 µs ramp, powers down and restarts at tt, ss and ff. The units leak more in power-down. At ff (125 C) ibcp carries 83 nA against 22 nA before, and the supply draws 449 nA against 320 nA. The restart of ibcp takes 9.8 ns at tt, 21.7 ns at ss and 3.6 ns at ff.

## Results over seeds

Seeds 1 to 20 of `bafra/mismatch.py`, a 15 mV sigma offset on every transistor of the bias cell, at the steady-supply operating point with the pump's input devices as the load. Figures are from the schematic, printed by the start-up bench (see the note on start-up from a supply ramp). V/R is vcm over Rcp from the same operating point with no offsets.

| Run | ibcp, no offsets (µA) | against V/R | ibcp sigma | ibcp worst | ibring sigma | ibring worst |
|---|---|---|---|---|---|---|
| tt, old cell (commit 0964278) | 9.435 | -6.5% | 23.8% | 58.5% | 48.4% | 109% |
| tt | 9.797 | -2.9% | 5.7% | 9.9% | 48.4% | 109% |
| ss | 7.406 | -7.2% | 5.5% | 9.2% | 63.4% | 148% |
| ff | 13.35 | +0.7% | 5.1% | 9.1% | 32.1% | 68% |
| ss hot (125 C) | 7.909 | -1.1% | 5.3% | 9.8% | 31.0% | 62% |
| ff cold (-40 C) | 12.76 | -3.6% | 5.9% | 10.0% | 61.3% | 147% |
| ff hot at 0.665 V | 11.98 | -0.1% | 5.4% | 9.5% | 32.0% | |
| ss, passives x0.8 | 10.56 | -12.1% | 4.3% | 7.2% | 49.3% | |
| ff, passives x1.2 | 8.931 | +1.3% | 5.3% | 9.2% | 39.7% | |

The old cell also lost 13.4% against V/R at ss and -40 C, because its unity-gain copy saw only 0.17 V of VSD against the pass device's 0.33 V. The degenerated banks cut that to 7.2%. The 12.1% at ss with fast passives is probably the same loss of headroom at the higher current (10.6 µA), but V(ibcp) was not printed there.

## Attempts

1. Units as above with 40 kohm load resistors. ibcp sigma 15.3% at tt, worst 60%. In seed 6 the core ran at 65 µA instead of 41, the OTA's tail current rose with it, and the 40 kohm loads starved the input pair (otamirror at 0.166 V, 6 mV above the tail), so vres ran to 0.504 V against vcm at 0.350 V.
2. Load resistors cut to 20 kohm. ibcp sigma 5.7% at tt, and the OTA stays in regulation in every seed (vres - vcm is 10.4 mV sigma, 29.6 mV worst in seed 3).
3. Source resistors raised from 10 to 15 kohm, once the pump's unit code reference had lowered ibcp from 0.494 to 0.373 V at ss. By the operating-point deck of the pump and bias (seeds 1 to 20, every device drawn) ibcp sigma fell from 5.0 to 3.9% at tt and from 5.6 to 4.2% at ss. ibcp with no offsets fell by 0.9% at tt and 0.6% at ss, because vres sits 4 to 5 mV below vcm (2 mV before). At 20 kohm the spread at ss was 3.2%, but the OTA could no longer pull vpass low enough and vres sat 10 mV below vcm, 2.7% of ibcp, so 15 kohm is kept.

The start-up bench's seed run (`signoff sim signoff/bafra.toml startup` on the work tree of 2026-12-22, schematic) gives the figures below. Its load on ibcp is still the pump's old reference input, a 16-fin device under a lift follower that put ibcp at 0.494 V at ss in the old pump, so at ss it starves the 15 kohm source and reads ibcp 5.5% low, where the operating point with the pump's unit reference is 0.6% low. vcm, vbn and ibring did not move (0.35002 V, 0.33881 V and 41.235 µA at tt before and after).

| Corner | ibcp, no offsets, before and after | ibcp sigma, before and after | ibcp worst, before and after | CPU |
|---|---|---|---|---|
| tt | 9.802, 9.704 µA | 5.07%, 3.76% | 13.8%, 9.2% | 103, 111 s |
| ss | 7.410, 7.000 µA | 4.83%, 2.51% | 12.6%, 5.5% | 101, 99 s |
| ff | 13.174 µA after | 3.58% after | 8.5% after | 113 s |

The target of about 2% sigma is still not met. With the earlier 0.1 V of degeneration, a 15 mV offset on one unit of either bank moves ibcp by 1.3% at tt, so the two banks of 8 give 5.1%. One input unit moves it by 0.7% and one load unit by 0.7 to 0.8%, which adds about 3% from the OTA. Larger banks cannot reach 2% while the OTA alone gives 3%, so the target needs headroom instead. If the pump's reference input sat near one VGS (about 0.25 V), the source could carry Rcp itself with about 0.3 V across it inside the OTA's loop, and only the OTA's offset would remain (a 16-unit pair a side with a degenerated load would give about 6 mV, 2% of 0.3 V). That is an estimate and was not run.

## The ring reference

With the first core, ibring had a sigma of 48% at tt and up to 63% at ss, because Rcore held only 71 mV at tt and the core's loop multiplied an offset at any of its four devices. The core has since been rebuilt from unit banks with more voltage across Rcore, as described in the note on the ring reference's offsets.
