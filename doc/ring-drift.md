# Ring drift over temperature and supply

The calibration picks a band once and keeps it, so the ring must stay within reach of the target while the die warms or cools and the supply moves. The reach check keeps a reserve at each end of the band for this. We measured how far the band ends move at the bands each corner's calibration uses, with the ring fed by its own bias block, because the ring's drift with temperature depends on how ibring moves.

## Runs

- `benches/dev/ring_drift.sp` (`python3 -m bafra.devbench run ring_drift --corner tt`, and ss and ff) runs the ring with its quadrature and tap buffers and their loads on the bias block, with pd low and the lines at vcm plus and minus dV/2. It counts six ring cycles after 3 ns at every band listed for the corner, dV = -0.2, 0 and +0.2 V, -40, 25 and 125 C and 0.665, 0.7 and 0.735 V. The corner sets the models and the passives. The bands are the lowest and highest the corner's calibration uses (N = 6 and N = 10 by the logic's parameter sets) and their neighbours.
- `benches/dev/ring_shape.sp` runs the same circuit at the corner's own temperature and supply over dV = -0.25 to +0.25 V at the lowest and highest band.

All runs are on the schematic, on the work tree of 2026-12-22. Not run: the crossings, mismatch, and bands between the ends of each corner's range. The ss list also holds bands 30 and 31, whose runs had not finished when these figures were taken.

## Band ends

Frequencies in GHz at 0.7 V, and the change from -40 to 125 C at the pair of start and end supplies that moves it most: the largest rise at dV = -0.2 V, the largest fall at +0.2 V and the larger of either at dV = 0.

| Corner | Band | dV (V) | -40 C | 25 C | 125 C | -40 to 125 C, worst pair of supplies |
|---|---|---|---|---|---|---|
| tt | 5 | -0.2 | 1.785 | 1.847 | 2.038 | +15.1% |
| tt | 5 | +0.0 | 2.044 | 2.065 | 2.186 | +7.9% |
| tt | 5 | +0.2 | 2.655 | 2.513 | 2.433 | -9.2% |
| tt | 6 | -0.2 | 1.922 | 1.986 | 2.178 | +14.3% |
| tt | 6 | +0.0 | 2.182 | 2.205 | 2.330 | +7.8% |
| tt | 6 | +0.2 | 2.838 | 2.686 | 2.592 | -9.5% |
| tt | 7 | -0.2 | 2.064 | 2.131 | 2.326 | +13.7% |
| tt | 7 | +0.0 | 2.324 | 2.349 | 2.478 | +7.6% |
| tt | 7 | +0.2 | 3.021 | 2.861 | 2.751 | -9.8% |
| tt | 16 | -0.2 | 3.368 | 3.444 | 3.632 | +9.3% |
| tt | 16 | +0.0 | 3.601 | 3.642 | 3.783 | +6.4% |
| tt | 16 | +0.2 | 4.532 | 4.328 | 4.098 | -10.9% |
| tt | 17 | -0.2 | 3.521 | 3.597 | 3.784 | +9.0% |
| tt | 17 | +0.0 | 3.753 | 3.793 | 3.935 | +6.2% |
| tt | 17 | +0.2 | 4.701 | 4.492 | 4.248 | -11.0% |
| tt | 18 | -0.2 | 3.670 | 3.746 | 3.930 | +8.7% |
| tt | 18 | +0.0 | 3.899 | 3.941 | 4.081 | +6.1% |
| tt | 18 | +0.2 | 4.863 | 4.651 | 4.395 | -11.0% |
| tt | 19 | -0.2 | 3.824 | 3.899 | 4.082 | +8.4% |
| tt | 19 | +0.0 | 4.051 | 4.093 | 4.233 | +5.9% |
| tt | 19 | +0.2 | 5.030 | 4.814 | 4.544 | -11.1% |
| ss | 11 | -0.2 | 1.883 | 1.930 | 2.057 | +10.4% |
| ss | 11 | +0.0 | 2.055 | 2.075 | 2.161 | +6.3% |
| ss | 11 | +0.2 | 2.637 | 2.507 | 2.373 | -11.2% |
| ss | 12 | -0.2 | 1.985 | 2.032 | 2.157 | +10.0% |
| ss | 12 | +0.0 | 2.153 | 2.175 | 2.261 | +6.2% |
| ss | 12 | +0.2 | 2.752 | 2.619 | 2.477 | -11.2% |
| ss | 13 | -0.2 | 2.093 | 2.141 | 2.265 | +9.6% |
| ss | 13 | +0.0 | 2.259 | 2.281 | 2.369 | +6.1% |
| ss | 13 | +0.2 | 2.875 | 2.738 | 2.585 | -11.4% |
| ss | 14 | -0.2 | 2.198 | 2.246 | 2.369 | +9.2% |
| ss | 14 | +0.0 | 2.363 | 2.385 | 2.473 | +5.9% |
| ss | 14 | +0.2 | 2.993 | 2.853 | 2.691 | -11.4% |
| ss | 27 | -0.2 | 3.571 | 3.615 | 3.713 | +5.7% |
| ss | 27 | +0.0 | 3.722 | 3.744 | 3.817 | +4.2% |
| ss | 27 | +0.2 | 4.467 | 4.290 | 4.010 | -11.9% |
| ss | 28 | -0.2 | 3.670 | 3.714 | 3.808 | +5.5% |
| ss | 28 | +0.0 | 3.820 | 3.842 | 3.912 | +4.1% |
| ss | 28 | +0.2 | 4.570 | 4.390 | 4.104 | -11.9% |
| ss | 29 | -0.2 | 3.780 | 3.823 | 3.915 | +5.3% |
| ss | 29 | +0.0 | 3.930 | 3.951 | 4.019 | +4.0% |
| ss | 29 | +0.2 | 4.685 | 4.502 | 4.206 | -12.0% |
| ff | 0 | -0.2 | 1.753 | 1.831 | 2.080 | +19.8% |
| ff | 0 | +0.0 | 2.061 | 2.080 | 2.243 | +9.8% |
| ff | 0 | +0.2 | 2.531 | 2.426 | 2.449 | -4.2% |
| ff | 1 | -0.2 | 1.928 | 2.008 | 2.273 | +18.9% |
| ff | 1 | +0.0 | 2.264 | 2.285 | 2.454 | +9.3% |
| ff | 1 | +0.2 | 2.839 | 2.705 | 2.697 | -6.0% |
| ff | 7 | -0.2 | 3.115 | 3.221 | 3.522 | +14.2% |
| ff | 7 | +0.0 | 3.502 | 3.542 | 3.744 | +8.0% |
| ff | 7 | +0.2 | 4.543 | 4.296 | 4.140 | -9.6% |
| ff | 8 | -0.2 | 3.317 | 3.426 | 3.724 | +13.5% |
| ff | 8 | +0.0 | 3.701 | 3.745 | 3.950 | +7.8% |
| ff | 8 | +0.2 | 4.793 | 4.536 | 4.362 | -9.8% |
| ff | 9 | -0.2 | 3.536 | 3.648 | 3.950 | +12.9% |
| ff | 9 | +0.0 | 3.917 | 3.965 | 4.174 | +7.7% |
| ff | 9 | +0.2 | 5.061 | 4.794 | 4.596 | -10.1% |

From -40 to 125 C ibring rises from 32.5 to 54.6 uA at tt (27.1 to 45.4 uA at ss, 40.8 to 68.5 uA at ff, 0.7 V), about 1.7 times. The band's middle moves by 4 to 10%, but its ends move toward each other: the low end rises by 5 to 20% and the high end falls by 4 to 12%, so a hot band spans much less than a cold one. Cooling from 125 to -40 C widens every band. The supply moves every point by less than 2.7% over 0.665 to 0.735 V.

## Band shape

Shares of the span between dV = -0.25 and +0.25 V, at the corner's own temperature and supply:

| Corner | Band | -0.2 V | -0.1 V | 0 | +0.1 V | +0.2 V |
|---|---|---|---|---|---|---|
| tt | 6 | 0.010 | 0.095 | 0.271 | 0.530 | 0.846 |
| tt | 16 | 0.004 | 0.053 | 0.191 | 0.452 | 0.844 |
| ss | 12 | 0.002 | 0.036 | 0.211 | 0.565 | 0.946 |
| ss | 27 | 0.001 | 0.023 | 0.167 | 0.530 | 0.965 |
| ff | 0 | 0.069 | 0.234 | 0.428 | 0.645 | 0.880 |
| ff | 7 | 0.034 | 0.152 | 0.327 | 0.560 | 0.847 |

The ring tunes far from straight. dV = 0 sits at 17 to 43% of the span, the gain between dV = -0.05 and +0.05 V lies within 9 to 11% of the gain between the forced settings, and the ring barely moves between +-0.2 V and +-0.25 V, most of all at ss. From dV = 0 a band reaches 9 to 28% up to +0.2 V and only 4 to 11% down to -0.2 V.

## Consequences

- A band that holds the target at one temperature extreme can lose it at the other: its ends move by more than it reaches about dV = 0. The calibration's reserve of 15/1024 at each end is what the widest band steps (ff bands 0 and 1, 10% apart) can spare, and a loop that drifts beyond it calibrates again (`doc/notes/logic-drift-reserve.md`).
- The reach check takes the forced counts at +-0.2 V as the band's reach. Extrapolating them to +-0.25 V credited the band with 2 to 4% it does not have.
- The logic bench's analog side follows these shapes and band-end moves (`tests/cases/`).
