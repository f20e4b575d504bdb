# Loop: the common-mode drift was read inside the step's tail

loop_common_mode_drift read the lines' mean over the last 200 ns of a settling run that ended 400 ns after the reference step. The step makes the pump's UP and DN pulses differ for some hundreds of nanoseconds, and their common-mode charge moves the mean while the amplifier works it off. That tail, not a drift of the settled loop, set the figure, which missed at ss with +0.61 mV/µs (sign-off run of commit f3b0409).

The settling run now goes on to 650 ns and the row reads 450 to 650 ns, 350 ns after the step. Straight-line fits of the lines' mean over windows of runs to 700 ns (loop bench at each corner on the work tree of 2026-12-22, schematic, worst part seed 20):

| Window | tt | ss | ff |
|---|---|---|---|
| 300 to 500 ns (the former row) | -0.25 mV/µs | +0.61 mV/µs | +0.25 mV/µs |
| 350 to 550 ns | +0.01 mV/µs | +0.32 mV/µs | |
| 400 to 600 ns | +0.03 mV/µs | +0.11 mV/µs | +0.16 mV/µs |
| 450 to 650 ns (the row) | -0.02 mV/µs | -0.04 mV/µs | +0.15 mV/µs |
| 500 to 700 ns | -0.07 mV/µs | -0.10 mV/µs | +0.15 mV/µs |

Over the same windows the mean sits 23.3 mV (tt) and 26.3 mV (ss) from vcm and moves by less than 0.03 mV, and the common plate falls at 3.5 to 5.7 mV/µs. The plate carries the charge loop's own slow settling toward its balance. The lines' mean does not follow it, since the amplifier holds the mean against the plate.

The static phase error read at 600 to 700 ns is 12.05 ps at tt, 14.18 ps at ss and 12.88 ps at ff at the lock point, against 12.23, 14.63 and 12.88 ps read at 400 to 500 ns in the sign-off run of commit f3b0409. The earlier note that the static offset creeps by about 2 ps/µs (the note on the settling length) came from the end of a run that had not left the filter zero's tail. Between 500 and 700 ns it moves by less than 0.1 ps at every corner.

The 150 ns more of the settling run cost about 160 CPU s a corner. 450 to 650 ns reads the same slope as 500 to 700 ns within 0.07 mV/µs at every corner, for 50 ns less. A start of the plate at the part's own charge-loop balance would not have removed the step's tail, which acts on the lines' mean and not on the plate.
