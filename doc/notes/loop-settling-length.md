# Loop: the settling run stopped before it had settled

The settling run stepped the reference by 50 ps at 150 ns and stopped at 400 ns. The filter zero's tail (24 kΩ and 3.25 pF, 78 ns) still moved the detector offset by 1 to 2 ps over the last 40 cycles, so the bench read its figures against an end that had not settled. Taken to 800 ns, the same tt deck settled at 7.47 ps. Against that end the pre-step residue was -0.47 ps where the bench read 2.33 ps, the static phase error 7.47 ps where it read 9.34, and model_error_pct 6.8% where the comparison found no settled mean and printed nothing. The pending reasons had blamed the start transient, which was within 1 ps well before the step.

The step now comes at 100 ns, where the start transient is within 1 ps of the settled end, and the run went on to 500 ns, 400 ns after it (650 ns now). The comparison's own rule (the last fifth of the trace within 5% of its largest excursion and flat) then holds, and the static phase error, spur and pre-step residue are read over a settled end.

The first run of this kind still missed the pre-step residue at ff (3.21 ps in the sign-off run of commit 9b49c09). The first detector offset of the settling run sat 10.6, -9.7 and +24.6 ps from the offset run's zero-charge offset at tt, ss and ff, because the behavioural divider's edge reaches the detector through another path than the reference's, and the loop needs some 200 ns to work that off through the filter zero. The settling run is now preceded by a run of two and a half cycles that measures the first offset, and the reference is moved by its error. In development runs of the change the residue fell to 0.37, 0.54 and 0.07 ps.

An earlier version of this note said that the loop's static offset still crept by about 2 ps/µs at the end of the run and was only good to about 1.5 ps at tt. Runs of the same decks to 700 ns do not bear that out. The mean offset over successive 100 ns falls by 0.4 and 0.6 ps from 400 to 600 ns at tt and ss as the filter zero's tail ends, and then moves by less than 0.1 ps. The run now goes on to 650 ns, and the figures are read over its last 100 ns (the note on the common-mode drift window).

The longer run costs about a quarter more CPU time. The bench pays for it in wall time instead: the offset run's 20 seeds are shared between two workers, the worst part's run with the common-mode loop matched goes beside its preset, the preset's probe bands and forced points run two at a time, and the transistor run starts from the offset run's zero-charge offset, so it runs beside the settling run instead of after it. The loop bench logs each step with its elapsed time, and the settling run's log marks every 50 ns of simulated time, which `make main` shows as it runs.
