# Divider: Johnson feedback held false cycles

A five-stage shift register whose feedback picked taps x2 to x4 in the NOR or NAND forms of a Johnson counter divided correctly from a clean state. A walk of a logic model through all 32 states of the five stages found other cycles for every N (a period-2 pattern at N = 6, several multi-run patterns at N = 9 and 10) that it never left.

Every TSPC stage inverts and the feedback stage reads held stage-1 nodes, so each next state was a negative-unate function of the present state. Such a map always has a fixed point or a 2-cycle, and the Johnson forms also keep patterns with more than one run of ones.

The third stage (div_tspc_clean) now passes a one only when a neighbour is also one, which removes isolated pulses, and the feedback stage evaluates q0' = (far | nd2) & (near | odd & nd0 | nd1 & nd3). In the model every state of every N enters the single N cycle within 10 clock edges. At transistor level, random starting states at tt and 6.5 GHz gave the right count after at most 13 clock cycles.
