# Benches: figures that fell back to stand-ins

Three benches printed a value where they had measured none, so a row could pass or fail on a number that no run made.

- The vco bench printed -1 and 99 for the trim codes when some N had no band, -100% for the overlap of a broken band chain, -1 for a failing band when none failed, and 0 GHz for a band end that did not oscillate. Each of these figures is now printed only where it was measured. A row whose figure is missing fails as unmeasured, and the counts `trim_unreached` and `overlap_broken_pairs` say why.
- The model bench took the mean of the other divide ratios' delays where a ratio had none of its own. A ratio without its own delay now has no bandwidth or margin, and the bandwidth and margin rows are then not printed.
- The loop bench's transistor run widened its power window to the whole run when it saw fewer than three reference edges. It now prints no power figure then.

The planted pump code-leg fault (the bit-4 leg wired to the bit-3 node) stopped the model bench at ss, because the faulted pump's operating point was not found at codes 1 and 15. The pump run now falls back as the detector and oscillator runs do. It ramps the supply from 0 V with the lines held, lets the pump reference settle for 480 ns, and solves the operating point again from the ramp's end. Code 15 needed the longer settle, because after 60 ns ibcp was still at 0.13 V against 0.37 V. Code 1 leaves one leg node floating behind an open switch, which solved only with a 1 TΩ shunt on every node (`rshunt`), less than 1 pA a node, in that second solve alone. A pump that still cannot be solved stops the bench with its reason. In a development run at ss with the fault planted the bench finished and printed bw_min_mhz = 0.014, so bandwidth_low fails there as at tt and ff.
