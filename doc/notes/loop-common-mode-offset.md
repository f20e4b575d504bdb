# Loop bench: the worst part's lines settle far from vcm

In the settling run of the sign-off run of commit f3b0409 (schematic, worst offset-run part drawn on every transistor), the control lines' mean settles 23.3, 26.3 and 22.3 mV from vcm at tt, ss and ff. Before the pump's sources, sinks and followers became degenerated units, the worst part of that time (seed 4) settled 2.3, 2.5 and 0.6 mV below vcm.

The cm bench, on matched devices, still holds the settled mean within its 10 mV row (-7.8, -9.0 and +2.4 mV), and the common_mode_loop_cost row shows that the common-mode amplifier's own offsets move the worst part's zero-charge offset by no more than 0.02 ps. The static phase error at ss is 14.63 ps against its 15 ps limit, against 12.94 ps before.

## Cause

Not isolated. Two things changed together: the pump cell (more degeneration on the source side, the sinks at 24 kohm, 32-fin NMOS line switches, split followers) and the worst part, which moved from seed 4 to seed 20 with it. The matched cm bench moved by 2 to 5 mV at tt and ss, so most of the 20 mV comes with the mismatch draw.

## Next step

Run the settling run of seed 20 with the pump matched and with the common-mode amplifier matched, to tell which devices carry the offset, and check the lines' headroom at ss at that level. The row stays open as loop_common_mode_offset in the pending list.
