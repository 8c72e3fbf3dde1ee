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

The rows below are the specification's. Their figures come from the sign-off run of commit
d1725d6 in a fresh clone (`.ci/run` with an empty HOME, 2026-12-22, 75 minutes and 16,474 CPU s
on 8 cores, SIGNOFF OPEN with every failing item on the pending list). Every figure comes from
transistor netlists. The CTLE is simulated from its drawn layout, extracted with its
parallel fingers merged (`make extract`), and every other block from its schematic with the
kit's junction areas and the estimated wire loads of its floorplan. The model and AMI rows
are model estimates (the AMI row's figure is not the shipped model's; see below the
table), the logic rows RTL in Verilator with the reset test in Icarus, and the flow rows
the routed logic timed by OpenSTA at the kit's Liberty corners. The CTLE's own configuration
(`signoff/ctle.toml`) ended SIGNOFF PASS in the same run: DRC clean, LVS match, 23,746 um2,
5.55 dB of peaking at slow and 5.73 dB at slow_cold on Magic's finger-by-finger extraction,
and its layout fault caught. The project's own rows on the design review's budgets are in
`signoff/elam.toml`, and those it misses are on the pending list.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| PRBS7 symbol errors at typical, neighbours switching (transistors) | at most 0 | 0 | symbols | typical | met |
| PRBS7 symbol errors at every corner, neighbours switching, extracted CTLE (transistors) | at most 0 | 0 | symbols | every corner | met |
| PRBS7 symbol errors with 60 mVpp at 125 MHz on the receiver supply (transistors) | at most 0 | 1 | symbols | slow, slicer b2 (0 at slow_cold) | missed, pending |
| PAM4 symbols compared with those sent in each lane run (transistors) | at least 127 | 127 | symbols | every corner | met |
| smallest inner eye at the slicer inputs, differential, neighbours switching (transistors) | at least 35 | 53.3 | mV | slow (58.5 at slow_cold; at the slicer bench's aperture, smaller at slow_cold at the lane's decision instant) | met |
| smallest inner eye with 60 mVpp at 125 MHz on the receiver supply (transistors) | at least 25 | 56.3 | mV | slow (62.5 at slow_cold; at the slicer bench's aperture, smaller at slow_cold at the lane's decision instant) | met |
| CTLE gain at 1 GHz over its DC gain | at least 5 | 5.55 | dB | slow (5.72 at slow_cold) | met on the merged extraction |
| worst receiver input return loss from 10 MHz to 1 GHz, pad included (transistors) | at least 14 | 21.3 | dB | slow | met |
| residual slicer offset after trim, every fixed-seed mismatch sample (transistors) | at most 12 | 3.26 | mV | slow_cold, sample 4 of 20 | met |
| driver to decoded word, with a sixteenth of the forwarded clock path (transistors) | at most 10 | 4.72 | pJ/bit | typical | met |
| victim insertion loss at 1 GHz, 50 ohm ports | at least 7, at most 7.5 | 7.25 | dB | every corner | met |
| far-end crosstalk from each neighbour at 1 GHz, the weaker of the two | at least -30, at most -29 | -29.54 | dB | every corner | met |
| model inner eye against the transistor inner eye at the same corner | at most 20 | 9.1 | % | slow | met (model) |
| IBIS-AMI inner eye against the transistor inner eye at the same corner | at most 20 | 9.1 (fitted corner parameters, model's waveform) | % | slow | not met by the shipped model, pending |
| model estimate of the smallest inner eye at 1e-12 over 16 lanes | at least 15 | -5.75 | mV | slow_cold | missed (model estimate, stretch) |
| failed checks of the self-checking logic bench closed around the model | at most 0 | 0 | checks | RTL | met |
| bench cases whose calibration cannot succeed and that the logic flags within its time-out | at least 1 | 1 | cases | RTL | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | outputs | RTL | met |
| worst setup slack of the routed logic at the slow corner | at least 0 | 0.051 | ns | elam_rx, 1.08 V 125 C | met |
| worst hold slack of the routed logic at the slow corner | at least 0 | 0.129 | ns | elam_tx, 1.08 V 125 C | met |
| worst setup slack of the routed logic at the fast corner | at least 0 | 1.089 | ns | elam_rx, 1.32 V -40 C | met |
| worst hold slack of the routed logic at the fast corner | at least 0 | 0.050 | ns | elam_tx, 1.32 V -40 C | met |
| detailed-route violations of the logic after the stock flow | at most 0 | 0 | violations | both tops | met |

The shipped IBIS-AMI model does not meet its row. `ami/elam_rx.ami` holds the nominal
table's values as defaults (40 ps of delay and aperture, a static curve of gain 1.3), not
any corner's fit. Run with those defaults on the receive pad waveform of a transistor lane,
its smallest inner eye lies more than 20 % from the transistors' at typical and at
slow_cold. The 9.1 % in the table is the AMI code run with the model's fitted parameters
of each corner on the model's own waveform, so it follows the model row and cannot tell a
package team how the shipped model compares with the transistors. No bench runs the shipped
`.ami` on a transistor waveform yet (`ami_own_path` on the pending list).

Lane runs, one PRBS7 pass of 127 symbols after 30 ns of start-up, 396 bits simulated a run,
with the tap and lane 0's codes that the logic found on the model of the same corner. The
neighbours switch with the victim's edges, as the lanes of a slice do. All are the lane
benches of the sign-off run of commit d1725d6.

| Corner | Symbol errors | Smallest inner eye (mV) | Model eye (mV) | Model error (%) | Sampling offset (ps) | Tap | Codes a0 a1 a2 / b0 b1 b2 | Energy (pJ/bit) | Lane and training CPU (s) | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 51.7 | 50.3 | 2.7 | -13.8 | 3 | -45 -2 39 / -45 -3 39 | 4.72 | 891 | 1279 |
| slow | 0 | 53.3 | 48.5 | 9.1 | -23.8 | 11 | -44 -5 34 / -44 -6 34 | 3.92 | 778 | 1183 |
| slow_cold | 0 | 58.5 | 55.8 | 4.5 | -20.5 | 1 | -52 -8 37 / -52 -8 38 | 4.22 | 874 | 1460 |
| fast | 0 | 54.1 | 58.9 | 8.8 | -39.4 | 7 | -43 -1 42 / -43 -1 41 | 5.68 | 1009 | 1438 |
| slow, 60 mVpp | 1 (b2) | 56.3 | 48.5 | 13.9 | -27.6 | 11 | -44 -5 34 / -44 -6 34 | 3.92 | 754 | 1177 |
| slow_cold, 60 mVpp | 0 | 62.5 | 51.3 | 10.7 | -25.9 | 1 | -52 -8 37 / -52 -8 38 | 4.22 | 919 | 1538 |

The eyes in the results table above and in the lane table are read at each slicer's clock
crossing plus the aperture delay from the slicer benches, whose clock driver has faster
edges than the lane's own slicer clock. At slow_cold the lane's slower clock edges delay
the decision past that aperture, so the eye at the instant the slicers decide is smaller
than the figures given, most of all with the supply ripple. No slicer bench is yet clocked
by the lane's own clock (`slicer_lane_clock` on the pending list).

The lane CPU time counts the training in Verilator (40 to 50 s) and the transistor run. The
bench CPU time adds the ten block decks that the lane bench simulated itself at its corner
(354 to 555 CPU s), with the slicer timing and DAC decks in their lane-only form. Every slicer's own decisions agree with the level sent at every corner except
slicer b2 at slow with the supply noise. Its decisions there fit no single threshold, and
the same slicer replayed on an earlier run's saved inputs at a constant supply decided every
symbol right, so the noise reaches it through its supply and clock (pending, with three
attempts in the design notes). The receiver clock moved 13.1 ps at slow and 19.3 ps at
slow_cold with the noise, within its 20 ps row. The energy is all supply energy of the lane
with a sixteenth of the forwarded clock path, over the bits compared.

![eye at the slicer inputs, slow](doc/img/eye_slow.png)

The eyes above are the slow corner's from the sign-off run of commit b17d752, before the
current-source slicer and the drawn CTLE, on the CTLE outputs about each slicer's clock
crossing plus its aperture delay: the transistor lane on the left, and on the right the model
fitted to the same run's block benches, sampled at the same tap. `doc/img/eye_typical.png`,
`eye_slow_cold.png` and `eye_fast.png` are that run's other corners, and `doc/img/bathtub.png`
is that run's statistical eye of sixteen lanes at typical (the model reference states its
noise, jitter, crosstalk and spread). They have not been made again from the runs above.
`doc/img/training.png` is the training trace of one lane from the logic bench on the model's
nominal table, `doc/img/ctle_layout.png` the drawn CTLE, and `doc/img/channel.png` the
channel's loss and crosstalk from the channel bench's .ac run at typical.

## How the lane is judged

The `lane` bench runs the whole lane as transistors: the shared transmit clocks, the
serializer trees and SST driver, the forwarded clock lane with its launch delay, both
neighbours' drivers fed with PRBS7 of other seeds, the coupled package channel and the clock
pair, and on the receiver the pads and terminations, the CTLE, six slicers, the thermometer
decoders, the demultiplexers, the receive dividers and the CML clock path with the loads of
the other fifteen lanes. Every resistor and capacitor in the blocks is the kit's rppd,
cap_cmim or cparasitic, and every bench source drives through a resistor with 40 ps edges.

Each lane run first runs the block decks that its model and training read at its corner and
fits the model to them (`model/`, see the model reference). The model then writes the table of sixteen lanes'
slicer inputs at every launch-delay tap, lane 0 as the simulated lane and fifteen spread
around it by fixed seeds, and the training logic (`rtl/`, see the logic reference) trains on that
table in Verilator: offset trim, phase search, PRBS lock and sign-sign threshold adaptation. The
tap it keeps and lane 0's six codes go to the transistor lane, which runs once. 127 PAM4
symbols (two periods of PRBS7, two bits a symbol, MSB first) are compared in order with those
sent, after 30 ns of start-up. The eye, the sampling offset and each threshold's placement are
read on the CTLE outputs at each slicer's own clock crossing plus its aperture delay at its
code (`slicer_aperture_a0_ps` to `_b2_ps`), from the slicer benches' grid at the same corner.
Each slicer's saved decisions are compared with the level sent (`slicer_errors_*`), and the
highest input read low and the lowest read high bracket its threshold against the one placed
(`threshold_bracket_low_*` and `threshold_bracket_high_*`, with `threshold_bracket_bounded_*`
0 where no single threshold fits them). A lane run simulates 396 bits.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45, KLayout, the SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator 5, g++, and
OpenROAD-flow-scripts with Yosys and OpenROAD in `$FLOW_HOME`. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. Anything short of that is work in progress,
and the items still open are listed in `signoff/pending`. The Makefile builds its own Python
environment in `.venv` from `requirements.txt` (NumPy, SciPy, Matplotlib, pytest,
scikit-rf and pyibis-ami).

| Command | What it does |
|---|---|
| `make layout` | draws the CTLE on the kit's PCells into `build/gds/ctle.gds` (`make layout-png` renders `doc/img/ctle_layout.png`) |
| `make extract` | extracts the drawn CTLE (`signoff extract`) and merges its parallel fingers into `build/extracted/ctle_lane.spice`, the CTLE that every bench and hand run simulates |
| `make lane` | the whole transistor lane at the typical corner, trained on the model (`signoff sim signoff/elam.toml lane --corner typical`) |
| `make test` | the tests of the measurement code, the model and the logic bench's parser |
| `make flow` | the kit's stock OpenROAD flow on `elam_rx` and `elam_tx` at the slow and fast Liberty corners (`flow/`, `scripts/flow.py`), on `FLOW_THREADS` threads |
| `make blocks CORNER=slow` | every block bench and the model at one corner |
| `make signoff` | `signoff run signoff/ctle.toml`, the drawn CTLE, then `signoff run signoff/elam.toml`, every bench at every corner |
| `make eye-scan CORNER=slow` | the lane with its tap and codes from an eye scan of the lane itself |
| `make two-lane-reset CORNER=slow` | two lanes on one divider pair, reset at five instants |
| `make train-cold-run-hot` | trains on the model at -40 C and runs the transistor lane at 125 C with that tap and those codes, and the reverse, at ss and 1.14 V on both dies |
| `make vref-lanes CORNER=slow` | sixteen receivers on one forwarded-clock pair, fifteen of them stepping together beside a quiet one |
| `make ctle-corners` | the CTLE's ac and return-loss decks on its merged extraction at the locked and the crossed corners |
| `make slicer-replay LANE=folder CORNER=slow` | slicers a0 and b0 of a lane bench run replayed on its saved inputs, with the common mode as recorded and held at its mean |
| `make gearbox-zero-fault` | the logic bench on a scratch copy whose gearbox drives zeros, which it must fail |

`.ci/run` installs what it needs, runs the tests and the whole sign-off run, and prints the
pending list and the sign-off run's wall time and CPU seconds with its children.

Each bench simulates the decks it reads at its own corner, and nothing it prints comes from
another bench's run. The `blocks` bench runs all twelve block decks in full and fits the
model, and the project rows on the threshold DAC read its figures. The `lane` bench runs the
ten decks whose figures and data files the model and the training read, and leaves out
`vref_cal` and `demux4`. It runs the slicer timing and DAC decks in their lane-only form
(`.csparam lane_only=1`), which keeps the threshold and aperture grid and skips the figures
that only the blocks bench's rows read. It then trains the logic on the model and runs the
transistor lane once. Each bench prints the CPU seconds of each of its decks
(`slicer_timing_cpu_s` and so on), their sum (`block_cpu_s`) and its own total with its
children (`bench_cpu_s`). The lane bench also prints `lane_transient_cpu_s`, `training_cpu_s`
and their sum `lane_cpu_s`. The `logic` bench builds and runs the logic's own testbench, and
the `flow` bench takes the logic through the kit's stock OpenROAD flow.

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
| `scripts/` | the `blocks` and `lane` benches (`bench.py`), the logic bench (`logic_bench.py`), the CTLE's layout (`ctle_layout.py`) and the merge of its extracted fingers (`merge_fingers.py`), and the plots |
| `flow/` | the OpenROAD flow's settings and the logic's timing constraints, one folder a top |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes and the plots |
