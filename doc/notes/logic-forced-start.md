# Logic: what the start from the forced setting buys

After the two gain windows the sequencer holds the forced setting on the target's side (`from_force`) and releases the loop from it where the target count lies nearer that setting's count than the count at dV = 0. Everywhere else the loop starts from the preset. No case of the logic bench depended on this. With `from_force` tied low all of its 542 cases still passed, and the longest lock fell from 2.97 to 2.90 us.

## Scan

We ran 1283 targets over the range the reach check admits through the logic bench's own analog side (`bafra.logic.Analog` around the RTL in Icarus), with the sets tt, ss, ff and stack:

- every N from 6 to 10, across one band step about the target in 0.1% steps, where the target calibrates;
- 16 targets from the limit of the reach inward at the top of band 31 and at the bottom of band 0, at N = 6 and 10, from one count plus 0.05% in steps of 0.25%.

The same targets ran with the RTL as committed, with `from_force` tied low, and with the forced start kept on the high side alone, each in one run of the bench's case runner (`bafra.logic.run`) on a scratch copy of the work tree of 2026-12-22, model. Longest lock from reset release, in us:

| Targets | Forced start | Preset start | High side only |
|---|---|---|---|
| band-step sweeps, tt, ss and stack | 2.58 to 2.78 | the same | the same |
| band-step sweeps, ff | 2.51 to 2.57 | 2.51 to 2.55 | 2.51 to 2.57 |
| top of band 31, tt | 2.50, 2.49 | 2.53, 2.53 | 2.50, 2.49 |
| top of band 31, ss | 2.62, 2.62 | 2.75, 2.75 | 2.62, 2.62 |
| top of band 31, ff | 2.51, 2.56 | 2.56, 2.54 | 2.51, 2.56 |
| top of band 31, stack | 2.60, 2.61 | 2.47, 2.47 | 2.60, 2.61 |
| bottom of band 0, tt | 2.62, 2.62 | 2.61, 2.61 | 2.61, 2.61 |
| bottom of band 0, ss | 2.99, 2.97 | 2.91, 2.91 | 2.91, 2.91 |
| bottom of band 0, ff | 2.54, 2.54 | 2.55, 2.55 | 2.55, 2.55 |
| bottom of band 0, stack | 2.70, 2.69 | 2.70, 2.70 | 2.70, 2.70 |
| every target | 2.99 | 2.91 | 2.91 |

Pairs are N = 6 and N = 10. In the sweeps at tt, ss and stack the target always lies nearer the dV = 0 count, so the forced start never acts there.

At the top of band 31 at ss the loop locks at dV = +0.13 to +0.17 V, and every one of the 32 targets locks 0.12 to 0.29 us sooner from +0.2 V (2.43 to 2.62 us against 2.70 to 2.75 us). From the preset the slowest pump must carry the filter across most of the reach. At tt the forced start gains up to 0.2 us, and the stack set, whose pump is the fastest, locks up to 0.19 us later from the forced setting.

The low side acts only on 2 to 6 of the 16 targets at the bottom of band 0, all within 2% of the limit. There the ring's shape compresses, so the -0.2 V count lies near the target while the lock voltage is only -0.05 to -0.06 V at ss. At ss it lengthens lock by up to 0.32 us and makes the longest lock of the whole scan, 2.99 us at N = 6. At ff and stack it shortens lock there by up to 0.14 us.

## Decision

The forced start is kept, because it shortens lock at the top of the reach at ss. Two cases show it: start_top_ss_n6 and start_top_ss_n10 place the target 0.55% plus one count inside the top of band 31's reach with the ss set and must lock on band 31 within 2.65 us. They lock in 2.50 and 2.47 us (logic bench on the work tree of 2026-12-22). With `from_force` tied low both fail, and the same targets in the scan lock in 2.71 and 2.72 us.

The low side costs the logic bench most of its margin to the 3 us budget. Keeping the high side alone would take the longest lock of the scan from 2.99 to 2.91 us and lose nothing at the top. It is not changed here.

The note "Logic: band chosen with room before the gain windows" gives the forced start as the cure for pull-in beyond 3 us at ss near a band's edge. With the present analog side, preset starts lock within 2.91 us everywhere in the scan.
