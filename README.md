# ELAM

ELAM is a PAM4 die-to-die link slice for chiplets on an organic package. Each lane carries
2 GBd PAM4 (4 Gb/s) over a single-ended, ground-referenced line, and a forwarded 1 GHz clock,
launched in quadrature, sets the sampling point at the receiver. The analog front end is
hand-written SPICE on the IHP SG13G2 1.2 V kit. The channel is the project's own coupled RLGC
model of a package trace, and no compliance with any standard is claimed.

## Block diagram

```
 bits 2x8 @250 MHz        package (coupled RLGC ladders)                          receiver die
 m0..m7 --[8:1 tree]--+                                                   +--[pad, 50R]--[CTLE]--+--[3 slicers, ckA]--[therm]--[1:4]--+
 l0..l7 --[8:1 tree]--+--[SST 2:1:3]--[pad]== victim ==[pad]               |        ^vref          +--[3 slicers, ckB]--[therm]--[1:4]--+--> 16 bit @250 MHz
 ck0 1 GHz --[buf]--[/2, /4]        neighbours a, b switching              |
 ck90 1 GHz --[buf]--[2:1]--[SST]--[pad]== clkp/clkn ==[pad]--[50R]--+--[clock receiver]--ckA, ckB--[spine, 16 lanes]--[local buffers]
                                                                    +--[vref filter, one per lane]
```

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 and the SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. Anything short of that is work in progress, and the items still
open are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | the whole transistor lane at the typical corner (`signoff sim signoff/elam.toml lane --corner typical`) |
| `make test` | the tests of the measurement code (`python3 -m pytest -q tests`) |
| `make blocks CORNER=slow` | every block bench at one corner |
| `make signoff` | `signoff run signoff/elam.toml`, every bench at every corner |

`.ci/run` installs the Python packages, runs the tests and the whole sign-off run, and prints
the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one block a file, hand-written subcircuits on the kit's devices |
| `channel/` | the package channel, coupled RLGC ladders |
| `benches/` | ngspice decks, one for each block bench and one for the lane |
| `elam/` | the deck runner, the lane's stimulus and analysis, and the measurement code |
| `scripts/bench.py` | the `blocks` and `lane` benches that signoff runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review, the design notes and the plots |
