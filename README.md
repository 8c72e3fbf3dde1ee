# ELAM

ELAM is a PAM4 die-to-die link slice for chiplets on an organic package. Each lane carries
2 GBd PAM4 (4 Gb/s) over a single-ended, ground-referenced line, and a forwarded 1 GHz clock,
launched in quadrature, sets the sampling point at the receiver. The analog front end is
hand-written SPICE on the IHP SG13G2 1.2 V kit. The channel is the project's own coupled RLGC
model of a package trace, and no compliance with any standard is claimed.

## Block diagram

```
 bits 2x8 @250 MHz        package (coupled RLGC ladders)                 receiver die
 m0..m7 --[8:1 tree]--+                                          +--[pad, 50R]--[CTLE, 2 stages]--+--[3 slicers, ckA]--[therm]--[1:4]--+
 l0..l7 --[8:1 tree]--+--[SST 2:1:3]--[pad]== victim ==[pad]      |        ^vref                  +--[3 slicers, ckB]--[therm]--[1:4]--+--> 16 bit @250 MHz
 ck0 1 GHz --[tx_clocks: /2, /4, reset retimed]  neighbours a, b  |                                                                    --> RTL 2:1 --> 32 bit @125 MHz
 ck90 1 GHz --[launch delay, tap]--[2:1]--[SST]--[pad]== clkp/clkn ==[pad]--[50R]--+--[CML clock receiver]==CML spine, 16 lanes==[clk_buf per phase]--ckA, ckB
                                                                                   +--[vref filter, one per lane]               [demux_buf]--[rx_dividers: /2, /4]
```

## Results

The rows below are the specification's, as printed in `spec/table.md` by the sign-off run of
commit 258a9f1 in a fresh clone (`.ci/run`, 2026-12-20). Every figure comes from transistor
netlists simulated as schematics, with the kit's junction areas and estimated wire loads; no
layout is extracted yet and no figure comes from a model. The verdict of that run was
SIGNOFF FAIL: prbs_typical missed with 2 symbols and prbs_length was not on the pending list.
Both now stand on the pending list with their reasons, and no other row changed status.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 symbol errors at typical, neighbours switching (transistors) | at most 0 | 2 | symbols | typical | 2 | 2 | missed on the schematic |
| PRBS7 symbol errors at every corner, neighbours switching, extracted CTLE (transistors) | at most 0 |  | symbols |  |  |  | not measured |
| PRBS7 symbol errors with 60 mVpp at 125 MHz on the receiver supply (transistors) | at most 0 |  | symbols |  |  |  | not measured |
| PAM4 symbols compared with those sent in each lane run (transistors) | at least 127 |  | symbols |  |  |  | not measured |
| smallest inner eye at the slicer inputs, differential, neighbours switching (transistors) | at least 35 |  | mV |  |  |  | not measured |
| smallest inner eye with 60 mVpp at 125 MHz on the receiver supply (transistors) | at least 25 |  | mV |  |  |  | not measured |
| CTLE gain at 1 GHz over its DC gain (extracted once drawn) | at least 5 | 5.2354 | dB | slow | 5.2354 | 6.3856 | met on the schematic |
| worst receiver input return loss from 10 MHz to 1 GHz, pad included (transistors) | at least 14 | 21.729 | dB | slow | 21.729 | 26.429 | met on the schematic |
| residual slicer offset after trim, every fixed-seed mismatch sample (transistors) | at most 12 |  | mV |  |  |  | not measured |
| driver to decoded word, with a sixteenth of the forwarded clock path (transistors) | at most 10 | 3.1132 | pJ/bit | typical | 3.1132 | 3.1132 | met on the schematic |
| victim insertion loss at 1 GHz, 50 ohm ports | at least 7, at most 7.5 | 7.2479 | dB | typical | 7.2479 | 7.2479 | met on the schematic |
| far-end crosstalk from each neighbour at 1 GHz, the weaker of the two | at least -30, at most -29 | -29.54 | dB | typical | -29.54 | -29.54 | met on the schematic |
| model inner eye against the transistor inner eye at the same corner | at most 20 |  | % |  |  |  | not measured |
| IBIS-AMI inner eye against the transistor inner eye at the same corner | at most 20 |  | % |  |  |  | not measured |
| model estimate of the smallest inner eye at 1e-12 over 16 lanes, with its stated noise, jitter and crosstalk | at least 15 |  | mV |  |  |  | not measured (stretch) |
| failed checks of the self-checking logic bench closed around the model | at most 0 |  | checks |  |  |  | not measured |
| bench cases whose calibration cannot succeed and that the logic flags within its time-out | at least 1 |  | cases |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed logic at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack of the routed logic at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the logic after the stock flow | at most 0 |  | violations |  |  |  | not measured |

Lane runs, one PRBS7 pass of 127 symbols after 30 ns of start-up, 416 bits simulated a run:

| Corner | Symbol errors | Smallest inner eye (mV) | Sampling offset (ps) | Clock tap | Energy (pJ/bit) | Run |
|---|---|---|---|---|---|---|
| typical | 4 | 19.1 | -27.6 | 10 | 3.12 | lane bench on commit 49b4f59 (`python3 scripts/bench.py lane --corner typical`) |
| typical | 2 | 18.0 | -16.7 | 2 | 3.11 | sign-off run of commit 258a9f1 |
| slow | 63 | 4.1 | 12.6 | 3 | 2.57 | sign-off run of commit 258a9f1 |
| slow, 60 mVpp on vdd | 55 | -18.0 | 25.0 | 3 | 2.57 | sign-off run of commit 258a9f1 |
| fast | 9 | 8.5 | 42.7 | 9 | 3.74 | sign-off run of commit 258a9f1 |
| slow_cold | not compared | | | | | the clock does not toggle the slicer clocks in the lane run |

The lane's thresholds now come from a scan over the same 127 symbols, one eye per phase,
and a failed operating point is retried with a 1e12 ohm shunt on every node. These changes
came after the sign-off run of 258a9f1, so its lane figures at slow and fast are from the
earlier rules, and CI reruns every corner on the current commit. With the thresholds within
2.4 mV of every eye centre and every inner eye open, 4 symbols of 127 are still wrong at
typical, so the errors arise behind the CTLE, in the slicers or the back end.

![eye at the slicer inputs, typical](doc/img/eye_typical.png)

The eye above is from the typical lane run on commit 49b4f59, drawn on the CTLE outputs
around each slicer's clock edge. The channel's loss and crosstalk
(`doc/img/channel.png`) are from the channel bench's .ac run at typical.

## How the lane is judged

The `lane` bench runs the whole lane as transistors: the shared transmit clocks, the
serializer trees and SST driver, the forwarded clock lane with its launch delay, both
neighbours' drivers fed with PRBS7 of other seeds, the coupled package channel and the clock
pair, and on the receiver the pads and terminations, the CTLE, six slicers, the thermometer
decoders, the demultiplexers, the receive dividers and the CML clock path with the loads of
the other fifteen lanes. Every resistor and capacitor in the blocks is the kit's rppd,
cap_cmim or cparasitic, and every bench source drives through a resistor with 40 ps edges.

Each lane run first repeats the block benches that it needs at its corner and fits the model
to them (`model/`, see `doc/model.rst`). The model then writes the table of sixteen lanes'
slicer inputs at every launch-delay tap, lane 0 as the simulated lane and fifteen spread
around it by fixed seeds, and the training logic (`rtl/`, see `doc/logic.rst`) trains on that
table in Icarus: offset trim, phase search, PRBS lock and sign-sign threshold adaptation. The
tap it keeps and lane 0's six codes go to the transistor lane, which runs once. 127 PAM4
symbols (two periods of PRBS7, two bits a symbol, MSB first) are compared in order with those
sent, after 30 ns of start-up. The eye, the sampling offset and each threshold's placement are
read on the CTLE outputs at each slicer's own clock crossing plus the slicer's aperture delay
from the slicer bench at the same corner, and each slicer's saved decisions are compared with
the level sent (`slicer_errors_*`). A lane run simulates 412 bits.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45, the SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and g++. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. Anything short of that is work in progress,
and the items still open are listed in `signoff/pending`. The Makefile builds its own Python
environment in `.venv` from `requirements.txt` (NumPy, SciPy, Matplotlib, pytest,
scikit-rf and pyibis-ami).

| Command | What it does |
|---|---|
| `make lane` | the whole transistor lane at the typical corner, trained on the model (`signoff sim signoff/elam.toml lane --corner typical`) |
| `make test` | the tests of the measurement code, the model and the logic bench's parser |
| `make blocks CORNER=slow` | every block bench and the model at one corner |
| `make signoff` | `signoff run signoff/elam.toml`, every bench at every corner |
| `make eye-scan CORNER=slow` | the lane with its tap and codes from an eye scan of the lane itself |
| `make two-lane-reset CORNER=slow` | two lanes on one divider pair, reset at five instants |

`.ci/run` installs what it needs, runs the tests and the whole sign-off run, and prints the
pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one block a file, hand-written subcircuits on the kit's devices |
| `rtl/` | the training logic, synthesisable SystemVerilog for 16 lanes |
| `model/` | the model: channel fit, CTLE, pattern and statistical eyes, the logic bench's table |
| `ami/` | the IBIS-AMI receiver model in C++ with its .ami and .ibs files |
| `channel/` | the package channel, coupled RLGC ladders |
| `benches/` | ngspice decks, one for each block bench and one for the lane; the logic benches in `benches/logic/` |
| `elam/` | the deck runner, the lane's stimulus and analysis, and the measurement code |
| `scripts/` | the `blocks` and `lane` benches (`bench.py`), the logic bench (`logic_bench.py`) and the plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes and the plots |
