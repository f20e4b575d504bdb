# Pump: currents off by up to 11% from drain-voltage mismatch

With plain diode references the pump currents at code 30 were 17.2 µA on the PMOS side and 20.3 µA on the NMOS side, against 18.75 µA. At code 63 the PMOS side gave only 27 of 39.4 µA.

In weak inversion the 20 nm devices change their current by about 10% for 0.1 V of drain voltage. The reference diodes sat at 0.26 to 0.3 V while the pump sources sat near 0.15 V, and the code legs sat at 0.42 V against 0.24 V on the ibcp diode.

Each reference is now a stack that copies the on switch (NPrep, Nrep), biased from a copy of the shifted CML levels (Nsfr, Rrep), so it sees the drain voltage of the source it feeds. A follower (Nlift) lifts the ibcp diode drain to the leg level, and the sources are 32 fins at 60 nm. Code 30 now gives 18.2 µA on both sides at tt.
