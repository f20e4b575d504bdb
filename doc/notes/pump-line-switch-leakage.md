# Pump: static offset against the lock voltage, and the line switches' off leakage

A locked loop can sit anywhere in the reach that calibration admits, about dV = -0.15 to +0.19 V at tt and up to ±0.2 V at the corners. The offset run used to tie the lines at dV = 0, so it never saw the current that the pump puts on the lines when they stand apart. It now takes the line voltage as an argument, and its zero-charge offset at dV is the static offset that a loop locked at dV would show. We measured that offset over the reach, looked for its cause and tried ten changes to the pump. None of them holds the move within 1 ps at ff, and the three that come nearest upset the balance of the pump's source and sink charge or its current, so the pump is unchanged and the row stays open.

## Offset run at a line voltage

`offset_run(includes, folder, vdd, seeds, code=30, ramp=False, matched=(), dv=0.0)` holds vcp at dv above vcn with the tie (`Vlines vcp vcn dv`) and starts the lines and the filter's zero nodes at VDD/2 ± dv/2. The common plate starts at the amplifier's balance level for that dv. With dv = 0 every deck is exactly as before. A dv outside the supply raises ValueError.

## Baseline

Development runs of `offset_run` on the work tree of 2026-12-22 (schematic), seed 0 for the matched part and seeds 1 to 20, one run a corner and line voltage. The move is the change of the offset from dV = 0.

| Corner, code | dV | Matched offset | Matched move | Largest seed move | Worst seed | Icp, matched | CPU |
|---|---|---|---|---|---|---|---|
| tt, 30 | -0.2 V | -0.91 ps | -0.79 ps | -1.13 ps (seed 18) | +10.12 ps (seed 20) | 20.39 µA | 204 s |
| | 0 | -0.12 ps | | | +11.03 ps (seed 20) | 20.47 µA | 184 s |
| | +0.2 V | +0.66 ps | +0.78 ps | +1.37 ps (seed 2) | +11.94 ps (seed 20) | 20.43 µA | 221 s |
| ss, 30 | -0.2 V | -1.02 ps | -0.83 ps | -1.10 ps (seed 10) | -12.63 ps (seed 10) | 14.37 µA | 204 s |
| | 0 | -0.19 ps | | | +12.74 ps (seed 20) | 14.43 µA | 251 s |
| | +0.2 V | +0.63 ps | +0.82 ps | +1.14 ps (seed 2) | +13.60 ps (seed 20) | 14.40 µA | 213 s |
| ff, 30 | -0.2 V | -2.70 ps | -2.53 ps | -4.86 ps (seed 9) | -11.27 ps (seed 10) | 29.15 µA | 176 s |
| | 0 | -0.17 ps | | | +10.93 ps (seed 20) | 29.23 µA | 193 s |
| | +0.2 V | +2.33 ps | +2.49 ps | +4.99 ps (seed 10) | +13.84 ps (seed 20) | 29.27 µA | 190 s |
| ff, 23 | -0.2 V | -3.21 ps | -3.04 ps | -6.04 ps (seed 9) | -11.45 ps (seed 10) | 22.88 µA | 171 s |
| | 0 | -0.17 ps | | | +10.40 ps (seed 20) | 22.99 µA | 191 s |
| | +0.2 V | +2.84 ps | +3.01 ps | +6.22 ps (seed 10) | +13.69 ps (seed 20) | 22.97 µA | 175 s |

At code 23 tt and ss move alike: -0.79 and +0.77 ps at tt (largest seed moves -1.12 ps, seed 12, and +1.54 ps, seed 2; 574 CPU s for the three runs) and -0.71 and +0.70 ps at ss (-0.93 ps, seed 3, and +1.21 ps, seed 2; 725 CPU s), with 15.95 and 11.12 µA of matched pump current.

At dV = 0 the 20 seeds give these spreads at code 30 (every seed works):

| Corner | Worst offset | Mean, sigma | Icp mean | Icp sigma | Icp range |
|---|---|---|---|---|---|
| tt | +11.03 ps (seed 20) | +0.86, 5.00 ps | 20.45 µA | 8.5% | 17.42 to 23.80 µA |
| ss | +12.74 ps (seed 20) | +0.90, 6.92 ps | 14.70 µA | 9.9% | 11.59 to 17.38 µA |
| ff | +10.93 ps (seed 20) | +1.02, 4.68 ps | 29.24 µA | 8.4% | 25.10 to 34.10 µA |

The move is close to linear in dV at tt (-0.91, -0.43, -0.12, +0.20 and +0.66 ps at -0.2, -0.1, 0, +0.1 and +0.2 V, matched). Mismatch roughly doubles it at ff, because the leakage of each off switch carries its own threshold offset. At ff the worst part at +0.2 V reaches +13.8 ps, and a part that sits at +10.9 ps at dV = 0 keeps only about 1 ps of the 15 ps row.

## Cause

Each line switch pair is steered by the CML swing shifted down by the followers, about 0.24 V. At ff the off switch's gate then lies within a few millivolts of its source. The levels with the up cell idle at dV = +0.2 V (development deck of the pump, the bias and the filter's RC halves on matched devices, UP and DN driven from CML sources through 1 kohm):

| Corner | NMOS gate off (upps) | PMOS gate off (upns) | tpu | tnu | vcp | vcn |
|---|---|---|---|---|---|---|
| tt | 0.207 V | 0.449 V | 0.493 V | 0.201 V | 0.448 V | 0.248 V |
| ss | 0.153 V | 0.396 V | 0.468 V | 0.119 V | 0.429 V | 0.229 V |
| ff | 0.267 V | 0.507 V | 0.508 V | 0.299 V | 0.471 V | 0.271 V |

At ff vcn falls below tnu, so the line becomes the off NMOS switch's source with its gate 4 mV below it, and the switch's current reverses and grows exponentially as the line falls. The off PMOS switch has its gate 1 mV below tpu, and its current falls as vcp rises toward tpu. Every off switch therefore acts as a conductance across the lines. In the same deck, with the lines held 0.2 V apart at code 30, the tie (half the difference of the two lines' currents) carries the currents below.

| Corner | Idle | Pulsed as in lock |
|---|---|---|
| tt | -0.97 nA | -7.3 nA |
| ss | -0.06 nA | -4.6 nA |
| ff | -45.0 nA | -69.1 nA |

- In weak inversion an off switch passes about exp(-swing / (n kT/q)) of the current that it passes on, whatever its width or threshold flavour. At 125 C and the 0.24 V swing that is about 1/300 of the pump current, so only a wider swing on both switch polarities can cut the leakage. A higher threshold or a longer channel moves the on and off levels together.
- The pulsed part at tt and ss is not leakage, since the idle current there is 1 nA or less. The switch at the far line has 45 to 50 mV across it at tt and leaves saturation, so the source or sink behind it sees the line. This part gives the 0.6 to 0.8 ps move at tt and ss, and 1.1 to 1.5 ps on the worst seeds. The ideal drives below split it.
- Three checks bound the rest. The offset run with six settling cycles instead of one gives the same offsets (tt -0.90, -0.12, +0.66 ps; ff -2.68, -0.17, +2.31 ps; 128 CPU s). Models with gate tunnelling switched off (igcmod = 0) give +2.33 ps at ff and +0.2 V, as before. Source and sink units at 120 nm give tt -0.99, -0.13, +0.72 ps, with 19% less pump current, so a longer unit alone does not raise the output resistance that matters.

## Attempts

Matched offset at dV = -0.2, 0 and +0.2 V and code 30, with the pump current at dV = 0, from development runs of `offset_run` on copies of the built pump netlist (work tree of 2026-12-22, schematic, 8 to 16 CPU s a run). The balance column gives the average source and sink currents of the pulsed development deck at dV = 0 and ss. Before any change it is 247 and 245 nA, and the pump's charge loop can move the sinks by about ±12%.

| Attempt | tt | ss | ff | Balance at ss | CPU | Kept |
|---|---|---|---|---|---|---|
| Before | -0.91, -0.12, +0.66 ps (20.47 µA) | -1.02, -0.19, +0.63 ps (14.43 µA) | -2.70, -0.17, +2.33 ps (29.23 µA) | 247, 245 nA | 100 s | |
| A. all four line switches rvt | -0.98, -0.26, +0.44 (20.21) | -1.49, -0.56, +0.38 (13.06) | -1.43, -0.20, +1.02 (28.60) | | 82 s | no |
| B. PMOS line switches rvt | -0.75, -0.15, +0.43 (20.62) | -0.99, -0.24, +0.50 (14.64) | -1.66, -0.18, +1.29 (28.46) | 161, 244 nA | 95 s | no |
| C. B with the PMOS dump switches and the source replicas (NPrep, NPmirc) rvt | -0.71, -0.08, +0.54 (21.31) | -0.94, -0.14, +0.66 (15.44) | -1.56, -0.15, +1.25 (29.33) | 193, 247 nA | 96 s | no |
| D. every switch and its replica at 60 nm with 1.75 times the fins | -0.83, -0.13, +0.56 (23.40) | -0.88, -0.20, +0.48 (15.85) | -2.85, -0.19, +2.50 (31.80) | | 94 s | no |
| E. a 4-fin lvt pull-down with 10 kohm on each shifted output, gated by its complement | -1.04, -0.20, +0.62 (21.37) | -1.18, -0.33, +0.50 (14.70) | -2.96, -0.20, +2.53 (31.74) | 256, 237 nA | 92 s | no |
| F. C and E together | -0.84, -0.20, +0.44 (21.99) | -1.14, -0.33, +0.47 (15.48) | -1.41, -0.19, +1.01 (32.14) | 219, 239 nA | 88 s | no |
| G. NMOS switch gates from a PMOS pair a cell with 40 µA tails and 12 kohm loads to ground (0 V off, 0.40 to 0.42 V on) | -1.22, -0.18, +0.84 (20.85) | -1.07, -0.05, +0.96 (14.45) | -2.56, -0.18, +2.18 (30.07) | 256, 169 nA | 117 s | no |
| H. G with the PMOS line switches rvt | -1.01, -0.25, +0.52 (20.81) | -1.04, -0.16, +0.73 (14.22) | -1.31, -0.19, +0.91 (29.60) | | 127 s | no |
| I. B with the NMOS line switches at 60 nm and 56 fins | not run | not run | -1.92, -0.19, +1.57 (31.12) | | 28 s | no |
| J. half-size dummy switches on the lines, gated by the complement | -1.14, -0.12, +0.89 (21.03) | not run | -3.77, -0.17, +3.40 (30.34) | | 53 s | no |

- A and B. The PMOS switch on the high line carries most of the move at ff. An rvt PMOS line switch cuts it by 40%, but its steering against the lvt dump switch shortens every source pulse by a third. C restores part of that and loses the source's headroom at ss instead.
- D. A longer channel lowers the leakage by less than half and the fins needed to keep the headroom give it back.
- E. The pull-downs take the low levels 30 to 50 mV lower, which cuts the NMOS leakage (the idle tie current at ff falls from 45 to 19 nA), but they also lower tpu, and the PMOS switch on the high line then passes more. A first version with the followers' own tails gated by the complementary output latched at tt and ss, where the pump stopped pulsing in the development deck.
- F. The best ff figure among the flavour changes, but the pump current rises by 10% at ff, where seed_bandwidth_high is already unmet, and the balance at ss uses 8% of the charge loop's range. The cm bench at ss (`python3 benches/cm.py --corner ss` on a copy of the work tree with this pump, schematic, 268 CPU s) settles the lines' mean 14.1 mV below vcm against the 10 mV row (-9.0 mV in the sign-off run of commit f3b0409), with recoveries of 159 and 119 ns. Over 20 seeds at ff it moves the offset by at most -1.64 ps (seed 18) and +1.91 ps (seed 2), and the worst offsets at -0.2, 0 and +0.2 V are -8.68, -7.10 and +7.62 ps, against -4.86 and +4.99 ps of move and -11.27, +10.93 and +13.84 ps before (562 CPU s for the three runs). The leakage of the off switches therefore also sets much of the seed spread at ff when the lines are together.
- G. The NMOS switches are off at 0 V and the idle current of the switch on the low line falls to about 1 nA at ff, but the pair's loads slow the NMOS gates, the sink pulses come out a sixth (tt) to a third (ss) shorter than the source pulses, and the move at tt grows. A first version with 20 kohm in the tail sources left them out of saturation, and gave -1.67, -0.20, +1.28 ps at tt, -1.55, -0.05, +1.48 ps at ss (9.77 µA) and -2.96, -0.17, +2.63 ps at ff (about 100 CPU s). H shows that the NMOS leakage is worth only about 0.4 ps of the ff move.
- J. Every move grew, and the cause was not looked into.

## Ideal gate drives

To bound what any switch drive can give, we replaced the line switches' gate nets in a copy of the netlist with behavioural sources (development only). They follow the shifted outputs and add 0.25 V of off level, smoothly over 20 mV about the middle of the replica levels, with the on levels unchanged.

| Drive | tt | ss | ff | CPU |
|---|---|---|---|---|
| 0.25 V more off swing on all four line switches | -1.09, -0.19, +0.72 ps (20.29 µA) | -1.00, -0.17, +0.66 ps (14.82 µA) | -1.87, -0.21, +1.45 ps (28.18 µA) | 107 s |
| the same, with the NMOS switch, dump and replica gates 0.1 V lower and the PMOS ones 0.05 V higher | not run | not run | -1.33, -0.12, +1.10 ps (26.74 µA) | 33 s |
| ideal current sources (20 µA at tt, 29 µA at ff) in place of the source and sink units, drive as drawn | -0.60, -0.12, +0.33 ps (23.04 µA) | not run | -1.96, -0.18, +1.56 ps (35.39 µA) | 52 s |
| ideal current sources and 0.25 V more off swing | -0.57, -0.14, +0.30 ps (22.27 µA) | not run | -0.89, -0.26, +0.36 ps (33.71 µA) | 62 s |

Removing the leakage altogether takes the ff move from ±2.5 to ±1.7 ps and leaves tt and ss where they were. Setting the switch levels where the far line keeps each switch saturated at ff takes it to ±1.2 ps. Only with ideal sources and sinks as well does the move fall to ±0.6 ps at ff and ±0.45 ps at tt. At the far line the switch is in triode, so the source or sink units see the line itself, and their output resistance carries about 40% of the move at tt and 60% of what is left at ff once the leakage is gone. The last 0.45 to 0.6 ps is the switches' steering.

## What a fix needs

The leakage falls only with a wider swing on both switch polarities: the NMOS gates between 0 V and their on level, the PMOS gates between their on level and VDD. The on levels must track the lines rather than VDD, so that the far line keeps each switch saturated at ff while the sources and sinks keep their headroom at ss, and the extra stage must not slow the 50 ps overlap pulses or shift the balance of source and sink charge. Even the ideal drives above leave 1.2 ps at ff and 0.8 to 0.9 ps at tt and ss on matched parts, and the worst seeds add 0.3 to 0.8 ps to that. The sources and sinks must also keep their output resistance with the line at its far end, for example through a cascode that the switch in triode no longer provides, which the 0.7 V supply leaves little room for. The 1 ps row therefore needs a new switching and output stage for the pump, and it stays open.
