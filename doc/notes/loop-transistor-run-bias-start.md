# Loop bench: the transistor run drifts off its preset at tt

The transistor run of the loop bench starts the whole transistor loop in lock, with the feedback 40 ps late, and must pull the phase error back in each of its last five cycles. With the ring bias cell at four times its current and 10 pF on ibring, and the pump's new units (worst part now seed 20), the run at tt no longer does.

## What was seen

Loop bench at tt (`signoff sim signoff/bafra.toml loop --corner tt` on the work tree of 2026-12-22, schematic):

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Phase error (ps) | 39.2 | 44.6 | 33.7 | 19.9 | 6.5 | -6.5 | -17.7 | -28.6 | -38.0 | -46.8 | -54.2 | -61.0 |

The error falls by about 10 ps a cycle straight through zero, so the transistor ring runs about 0.4% fast against the preset that the settling run's fitted tuning gives. The count is right (8 ck0 edges a feedback cycle) and ff still passes. The same run at ss had failed before these changes, turning back from -77.2 ps only within the ten cycles.

## Likely cause

Not confirmed. The loop decks hold the bias core's gates with `.ic` hints (`oscillator.bias_hint`), so the operating point is solved with those nodes forced and the core relaxes once the run starts. The oscillator runs that fit the preset use bench sources or start settled. A development run of the vco bench's deck at ss had already shown a bias block started from its hint still moving over a few nanoseconds (Oscillator runs with the divider, last section). The 10 pF on ibring now slows that relaxation to tens of nanoseconds, as long as the whole ten-cycle run.

## Next step

Start the transistor run's bias core from `.nodeset` hints, as the model and quad benches do, so its operating point is the settled one, and check the ss corner with it.
