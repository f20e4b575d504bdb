# Model bench: lock-time inputs from the corner's own runs

The model bench prints lock_us by running the RTL's own calibration and lock sequence in Icarus around the behavioural analog side of the logic bench (`bafra.logic.Analog`). The parameter set of that run is now built from figures the model bench measures at its corner on matched devices, and from one constant. Earlier only the band ends and the pump gain were measured there, and the window trips, window delay, settling times and offset were read from the logic bench's stored sets, which had gone stale (the stored ff trip_up_ps was 21.6 ps where the detector bench now measures 19.8 ps). No product code reads those stored sets any more.

## What the lock case reads

A lock case reads exactly these keys (`bafra.logic.LOCK_KEYS`). curvature is optional and the bench sets it to 0. drift_hot and drift_supply are read only by the logic bench's drift cases.

| Key | Printed as | Source in the model bench |
|---|---|---|
| band_low_ghz, band_high_ghz | band_nN, f0_nN_ghz, gain_nN_ghz_per_v | oscillator runs of the band search and the forced points, interpolated over the bands |
| rscale, cscale | | the corner |
| pump_factor | lock_pump_factor | pump current of each measured code against 0.625 µA a step, times rscale |
| trip_up_ps, trip_down_ps | lock_trip_up_ps, lock_trip_down_ps | window sweep in the detector runs |
| window_delay_ps | window_delay_ps | the same runs |
| force_settle_ns, preset_settle_ns | force_settle_ns, preset_settle_ns | filter testbench |
| bias_settle_ns | bias_settle_ns | bias restart run |
| offset_ps | lock_offset_ps | 15 ps, the specification's limit on the static phase error |

lock_us is the longest lock time over N = 6 to 10 with the offset at +15 ps and at -15 ps, ten cases in one Icarus run. Every part that meets the static phase error row has its offset within that limit, and the sign that brings the locked phase nearer the closer trip point is not known in advance. A figure that is not measured is not printed, and lock_us is then left out with the names of the missing figures.

## Measurements

### Window trip points and delay

- The detector run that gives the reference-to-UP delay and the held UP levels now carries a sweep between its two zero-lag cycles and its held cycle. It steps the feedback lag through every fourth lag of the detector bench's sweep (12 to 60 ps in 8 ps steps), late and then early, with a zero-lag cycle after each sign.
- A second run from the operating point steps through the lags of the detector bench's 2 ps grid left between the last clear and the first set lag of each sign, at most three a sign.
- Each trip point is the middle of the bracket between the largest clear and the smallest set lag, read at the receiver outputs as in the detector bench (`bafra/window.py`, shared by both benches). Both benches take the flag as monotonic in the lag.
- The window delay is the latest level change of the window after its cycle's reference edge at the ref pin (VDD/2), of the set in the first cycle past either trip point and the clear in every zero-lag cycle after a set one.

### Forced and preset settling

The bench runs the filter testbench `benches/dev/filter_tb.sp` as written, with its include lines replaced by the bench's own header and netlists. force_settle_ns is the slowest of its four forced-line figures to 2 mV and preset_settle_ns the slower of its two preset figures, as in the stored sets and in the note "Filter force settling". A figure whose measure never reaches its level is left out.

### Bias settling

The bias block drives the loads of the start-up bench. An operating point with pd low gives the running levels, and the transient starts from the power-down operating point with pd falling at 1 ns through 200 Ω. bias_settle_ns runs from pd's fall through VDD/2 until ibring stays within 2% and vbn within 5 mV of the running levels, the start-up bench's windows, and the last 20 ns of the 61 ns run must lie inside.

The analog side holds the ring off until bias_settle_ns, and the ring and the detector run on ibring and vbn. vcm and ibcp settle much later after a release from power-down. In a 200 ns development run of the same deck vcm came within 5 mV in 106, 151 and 69 ns and ibcp within 2% in 100, 139 and 64 ns (tt, ss, ff), beyond the logic's 40-cycle bias wait at tt and ss. They set the pump current and the lines' common mode, which the sequence holds until acquisition, 892 cycles (2.2 µs) after pd falls, so the lock time does not wait for them. Note that the stored sets' 60 ns for the bias is not met by vcm and ibcp.

## Results

Development run of the working tree on the schematic, `python3 benches/model.py --corner C --folder build/dev/lockparams/C`. The stored sets are tests/cases of the logic bench. The detector bench's figures are from the sign-off run of commit c97c128.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_trip_up_ps | 30.6 | 45.0 | 19.8 |
| lock_trip_down_ps | 28.9 | 39.0 | 21.5 |
| window_delay_ps | 108 | 166 | 82 |
| force_settle_ns | 132.5 | 195.7 | 84.4 |
| preset_settle_ns | 20.6 | 35.1 | 12.5 |
| bias_settle_ns | 7.8 | 13.4 | 2.8 |
| lock_offset_ps | ±15 | ±15 | ±15 |
| lock_pump_factor | 1.007 | 0.938 | 1.111 |
| lock_us | 2.61 | 2.58 | 2.56 |
| detector bench, trip_up_ps and trip_down_ps | 30.6, 28.9 | 45.0, 39.0 | 19.8, 21.5 |
| stored set, trips (ps) | 30.6, 28.9 | 45.0, 39.0 | 21.6, 23.1 |
| stored set, window delay, force, preset, bias | 40 ps, 132, 33, 60 ns | 70 ps, 194, 33, 60 ns | 5 ps, 84, 33, 60 ns |
| stored set, offset | +8 ps | -15 ps | +15 ps |

The trip points agree with the detector bench to its printed resolution at every corner. The window changes 82 to 166 ps after the reference edge, later than the 5 to 70 ps that the stored sets and the RTL's comments assume, and still far inside the 1.25 ns to the falling edge that samples it. The stored sets' 33 ns preset was the slowest figure over the corners, and at ss the testbench now gives 35.1 ns.

lock_us also moves by up to 0.1 µs when a band away from the targets changes its interpolated frequency, because the phase at the start of acquisition follows the whole calibration. At ss, dropping band 16's full run moved it from 2.67 to 2.58 µs with every lock input unchanged.

## CPU

The sweep costs up to 25 more reference cycles of the detector deck, about 70 CPU s at each corner, and the filter and bias runs about 7 s together. Two cuts pay for it without easing a measurement.

- The search's first band (16) is now a probe alone. It gives the first period estimate and the buffers' trip point, and the band is run in full only when a target's bracket needs it. The measured bands place band 16 beyond every bracket at ss and ff, so one full run is saved there.
- At ff, 18 of 21 oscillator points stopped at the 5 ps step on "timestep too small" and ran again at 3 ps, about 90 CPU s of stopped runs. The step that ran after such a stop now caps every later run of the bench, through the step cap of `oscillator.measure_band`. The three points that ran at 5 ps now run at 3 ps, which moved their frequencies by 0.1 to 0.16% (band 4 at ff from 3.1052 to 3.1083 GHz), and with them code_n10 (26 to 27), the ISF figures, whose run takes band 4's period, and jitter_ps (3.83 to 3.77 ps) at ff.

Both runs of each pair below ran side by side on the same machine, so their CPU figures compare.

| Corner | cpu_s before | cpu_s after | oscillator runs before, after |
|---|---|---|---|
| tt | 197.3 | 262.7 | 20, 20 |
| ss | 239.4 | 296.0 | 21, 20 |
| ff | 417.3 | 406.0 | 21, 20 |

The ff pair ran with a third model bench beside it, the ss pair with one more and the tt pair alone, with other simulations sharing the machine throughout. In the sign-off run of commit c97c128 the bench printed 306, 348 and 570 s. Before the change the bench printed lock_us = 2.54, 2.66 and 2.51 µs.
