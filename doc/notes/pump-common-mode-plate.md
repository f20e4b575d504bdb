# Pump: common mode held through the filter's common plate

The pump used to correct the lines' common mode only through its sinks while they switched, about 2% of each cycle, and read it through two 100 MΩ resistors. Nothing held the lines between pulses. A settling run of the worst part at tt, taken to 800 ns, showed the lines' mean ramping at +1.8 mV/µs, and +4.4 mV/µs at ff. Every loop deck started the lines at VDD/2, which hid it.

## Budget

We worked the budget out before drawing anything.

- The static phase error at ss was 14.6 ps of 15. At the N = 8 code one picosecond is about 4 nA of steady differential current on the lines (2.5 ns a cycle, about 10 µA of pump current at ss).
- Any common-mode current source or sink that sits on a line carries its own mismatch into that line. A degenerated device with V_eff across its resistor turns 15 mV into about 15 mV / V_eff of its current. With 100 nA a line and V_eff = 0.3 V that is 5 nA a device and about 10 nA for the four devices a loop needs, or 2.5 ps. An earlier continuous loop of this pump leaked 2.6 to 10 nA with every device matched (`doc/notes/pump-cmfb-leakage.md`). So no common-mode current may flow into the lines.
- The filter halves were two grounded RC branches. If both halves sit on one common plate instead of ground, the plate moves both lines together through the filter capacitors and carries no differential current, because the differential current of one half returns through the other. An amplifier that drives the plate holds the lines' mean at every instant, and its own offsets move only the common mode.
- The plate cannot carry charge onto the lines. The lines' common-mode charge must still be balanced by the pump, so the sink loop stays, and now holds the plate at the amplifier's balance level instead of reading the lines.
- While the sink loop settles, the amplifier must absorb the pump's net common-mode current i_cm. The lines then sit at i_cm / gm from where they settle. The pump's sources and sinks differ by a few per cent at a corner, which is 20 to 60 nA over a 2% duty cycle, so gm must be about 20 µS to hold it within 3 mV.
- The sensing must reach both lines in lock, 0.1 V either side of vcm at dV = 0.2 V, at ss where vcm is 0.33 V and an slvt NMOS needs about 0.17 V of VGS. A tailed pair then leaves its tail less than 0.06 V.

## Design

The amplifier is in the pump cell. Each line drives four slvt NMOS units, each with 500 kΩ to ground and no tail, and vcm drives eight more as the reference. The line units' drains meet at vcb, the reference units' at a PMOS mirror of eight one-fin units a side, and both sides are cascoded on vcm, so vcb balances at the mirror's own level mdx. The sink loop's pair compares vcb with mdx. The filter's four capacitors sit on vcb, and 0.5 pF from vcb to ground absorbs the edges that the pump's switches couple into the lines (about 0.6 fC a cycle). The 100 MΩ resistors across the lines are gone. The amplifier draws about 5 µA.

Every run that starts from an operating point must set the plate itself. With the lines held by .ic, the amplifier turns their few millivolts from its balance into a full swing, so an operating point left to itself puts the plate at a rail. The offset run, the model bench's detector run, the cm bench and the loop decks start the plate at the balance level of a short run of the pump, filter and bias with matched devices.

## Attempts

Every figure here is from the schematic at tt, ss and ff on matched devices, from development runs of the pump, filter and bias pulsing as in lock (UP and DN together for about 50 ps each 2.5 ns, code 30).

| Attempt | Result |
|---|---|
| Two degenerated slvt pairs with tails (60 to 250 kΩ) and a mirror load driving the bare plate | The plate floats on the lines' parasitics, so the pump's edges kicked the common mode by 30 mV each cycle. At dV = 0.2 V the pairs saturate, and a run started at the operating point settled 35 mV high with the amplifier at its rail. |
| The same with 1 to 2 pF on the plate and twice the tail current | The ripple fell to 0.2 mV, but the voltage gain fell to 8 and the lines stayed 10 mV low after a 50 mV step. |
| Single pseudo-differential units of 500 kΩ, cascoded mirror, 0.5 pF | Linear enough at dV = 0.2 V (-5.3, -8.5 and -3.5 mV of systematic error by DC sweep at tt, ss and ff), but the transconductance was only about 3 µS. The pump's common-mode current before the sink loop settles moved the lines by -6.3, +11.6 and +8 mV in 0.8 µs. |
| Four units a line and eight reference units | Met at every corner (table below). |
| The same in the loop with every device drawn | The worst part's lines sat 59 to 68 mV below vcm, because each side of the mirror was one 8-fin device and carried a single 15 mV offset, about 45% of its current in weak inversion. The mirror is now eight one-fin units a side, and the worst part's lines settle 2.2, 2.3 and 0.7 mV below vcm at tt, ss and ff. |

The cm bench in the sign-off run of commit 9b49c09 (0.6 µs settling and 0.7 µs step runs, matched devices):

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| settled mean less vcm at dV = 0.2 V | -5.3 mV | -4.0 mV | +0.3 mV | within 10 mV |
| drift of the mean over the last 400 ns | -0.09 mV/µs | -0.48 mV/µs | -0.10 mV/µs | |
| recovery within 5 mV, from 50 mV above | 89 ns | 137 ns | 49 ns | 1 µs |
| recovery within 5 mV, from 50 mV below | 81 ns | 134 ns | 51 ns | 1 µs |
| plate drift after a 50 mV step, from above and below | +4.0, -3.6 mV/µs | -1.1, -3.3 mV/µs | +1.0, -9.4 mV/µs | |

After a 50 mV step the plate holds the lines within about 3 mV while the sink loop returns the charge at a few mV a microsecond, so a step costs the plate about 50 mV of its range for tens of microseconds. The plate sits between 0.33 and 0.45 V and can move about 0.2 V either way.

## What it costs

The offset run draws every device of the common-mode loop (16 amplifier units, the mirror and cascodes, and the sink loop's pair), and the worst part runs again with them matched, beside its preset. The loop bench prints both at every corner, and the worst part's move is the project row `common_mode_loop_cost`. The largest move over 20 seeds below comes from development runs of commit 542a335, in which every seed ran again matched. The bench no longer runs the other 19 seeds matched, which saves half the offset run's CPU time.

| Corner | Worst part (seed 4), drawn and matched | Its move | Largest move over 20 seeds |
|---|---|---|---|
| tt | +7.96 and +7.95 ps | +0.01 ps | -0.20 ps |
| ss | +14.00 and +13.71 ps | +0.29 ps | +0.71 ps |
| ff | +8.20 and +8.21 ps | -0.01 ps | -0.12 ps |

## In the loop

In the settling run the worst part's lines settle 2.3, 2.5 and 0.6 mV below vcm at tt, ss and ff (sign-off run of commit c97c128). Their mean does not ramp. It follows the loop's own settling tail instead: after the reference step the pump's UP and DN pulses differ for some hundreds of nanoseconds, their common-mode charge moves the mean by the amplifier's i/gm, and over the last 200 ns of the 500 ns run it still moved at the rates below. The project row `loop_common_mode_drift` asks for 0.5 mV/µs. Four starts were tried, each a whole loop bench at the three corners, before the row was found to read the step's own tail. It now reads 450 to 650 ns of a longer run, where the mean moves by 0.1 mV/µs or less, while the plate still falls by some mV/µs as the charge loop settles (the note on the common-mode drift window):

| Start of the loop decks | tt | ss | ff |
|---|---|---|---|
| lines at vcm, plate left to the operating point (at its rail), single-device mirror | +0.84 mV/µs, lines 68 mV low | -1.19 mV/µs, 59 mV low | +0.31 mV/µs, 67 mV low |
| unit mirror, lines at the mean of a 200 ns lock-like run of the part's own pump and filter (commit 542a335) | 0.96 mV/µs | 2.22 mV/µs | 0.27 mV/µs |
| unit mirror, lines at vcm and plate at the amplifier's balance (sign-off run of commit 9b49c09) | 0.94 mV/µs | 1.45 mV/µs | 0.27 mV/µs |
| the same, with the reference moved so that the first detector offset is the zero-charge offset (sign-off run of commit c97c128) | 1.05 mV/µs | 1.03 mV/µs | 0.29 mV/µs |

The lock-like run put the mean further from where the loop settles than vcm does (-7.1, -18.6 and +9.4 mV against -2.2, -2.3 and -0.7 mV), because its UP and DN pulses are not the detector's, so the loop starts the lines at vcm.

The vco bench prints the ring's frequency change for 50 mV of common mode on both lines at the 3.2 GHz point: +17.9 and -14.7 MHz at tt against 3.34 GHz/V of differential gain, 19.4 dB of rejection (development run of commit c11163a).
