BAFRA
=====

BAFRA is an integer-N clock synthesizer for a DRAM PHY. It multiplies a 400 MHz reference by N = 6 to 10 and delivers 2.4 to 4.0 GHz on four quadrature phases (CK and DQ take 0 degrees, DQS takes 90). The loop is a fully differential charge-pump PLL on the ASAP7 predictive FinFET models at 0.7 V: a three-state CML detector, a differential pump with common-mode feedback, a symmetric passive filter and a four-stage differential ring with 32 switched bands. Every analog block is drawn at transistor level as an xschem leaf cell, and the closed loop is simulated in ngspice.

## Block diagram

```
 ref ──► receiver ──► ┌─────┐ up±  ┌──────┐ vcp  ┌────────┐ vcp ┌──────────────┐ ck0 ck90
                      │ PFD │─────►│ pump │─────►│ filter │────►│ ring, 4 cells│──► ck180 ck270
           ┌────────► │ CML │ dn±  │ diff │ vcn  │ R C C2 │ vcn │ band[4:0]    │   (quadrature buffers)
           │          └──┬──┘      └──────┘      └────────┘     └──────┬───────┘
           │             └─► window flag                               │ (a tap buffer on every stage)
           │  receiver ◄── fb ◄── divider 6..10 (TSPC) ◄── tap buffer ◄┘
           │                        └─► ckcnt = fvco/4
           └── bias (constant-gm ring current, V/R pump current, vbn, vcm) ──► every block
```

## Results

RESULTS_TABLE

## Running it

Both commands install what they need (Python packages from `requirements.txt`) and build every netlist from the schematics first.

| Command | What it does |
|---|---|
| `make main` | The loop bench at the typical corner (`signoff sim signoff/bafra.toml loop --corner tt`) and its lock plot, `doc/plots/lock_tt.png` |
| `make test` | The unit tests, then `signoff run signoff/bafra.toml` whole; prints `signoff/pending` and fails on a failed sign-off |

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI, xschem, and the ASAP7 kit under `$PDK_ROOT`.
- Python 3.11 with pip.

`make plots` remakes the tuning curves and the lock transient from fresh typical-corner runs.

## Layout

| Path | Contents |
|---|---|
| `schematic/` | xschem leaf cells, with the reason for each size beside the device |
| `netlist/` | SPICE netlists above the leaf cells: ring, detector, divider, oscillator and top |
| `benches/` | The sign-off command benches (`vco.py`, `loop.py`); `benches/dev/` holds block testbenches and the behavioural stand-ins used to close the loop first |
| `bafra/` | Deck writing, waveform measurements and plots |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings, bring-up record and design notes |
