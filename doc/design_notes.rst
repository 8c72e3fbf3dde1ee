Design notes
============

Each entry is a design failure met while the lane was built, with its cause and the fix.
The runs named are bench decks under ``benches/`` at the corner given.

Transmitter
-----------

Wide single-finger PMOS
   A 54 um single-finger PMOS gave 79 ohm against the 40 ohm expected, because the
   kit model does not scale a single finger with width. The SST output devices use
   six fingers (PMOS) and two (NMOS).

Divider too slow for the 1 GHz stage
   The first ``div2`` took 220 ps from clock to q, which left the last serializer
   stage under 80 ps of set-up at slow. One side of each clocked gate is now driven
   straight from ck through a single local inverter, q is taken one gate after the
   slave node, and the fixed delay D was moved behind the divider tap.

Level 1 to 2 passing through level 0
   Pull-up edges lagged pull-down edges by about 45 ps, so a 1 to 2 transition dipped
   to 24 mV (``tx_driver``, typical). The last predriver's pull-down and the mux output
   PMOS were made stronger, and the transition now stays between 92 and 214 mV.

Channel
-------

Skin network with too much inductance
   A chain of R parallel L blocks in series needed about 2.5 nH/mm of low-frequency
   inductance to fit the skin loss. It was replaced by a parallel R-L ladder fitted to
   both the real and the imaginary part of rdc + rs (1 + j) sqrt(f).

Far-end crosstalk stuck at a cancellation point
   With 10 % capacitive coupling the FEXT bottomed out near -29.7 dB for K of 0.22 to
   0.25, because the skin ladder's internal inductance dilutes the inductive coupling.
   With 7 % capacitive coupling and K of 0.262 the FEXT is dominated by the inductive
   part and rises steadily with K (``channel``, typical).

Too few sections
   Fifteen sections were 2.2 dB off a 200-section ladder at 6 GHz. The ladder has 20.

Receiver front end
------------------

Output current sinks
   NMOS sinks added under the CTLE loads, to allow a larger load resistor at the same
   common mode, could not stay saturated at an output near 0.15 V. They were removed.

Input pair wells
   With each input device's well on its own source, the line-side device lost
   saturation at a line of 0 V (27 mV margin at typical). The wells are tied to vdd,
   which raises the threshold and gives 50 to 81 mV of margin for about 8 % less gain.

Floating peaking-capacitor plates
   The inner plates of the pk0 capacitors floated up through gate leakage and held the
   switch open, so the step did nothing. Each plate has an rppd to VSS.

Grounded peaking capacitors
   Capacitors from each source to ground added only 0.1 dB of peaking. The peaking
   steps are now a capacitor across the sources and a resistance step.

Shunt calibration switch charge
   A 0.15/20 um shunt switch injected its channel charge into vref, +9.5 mV when cal
   rose and -11.6 mV when it fell (``vref_cal``). It is a minimum-size switch behind
   500 kohm of rppd.

Series calibration switch closing too fast
   When cal fell, the gate's 150 mV step reached vref through Cs and the reference
   device's gate capacitance and moved it 2.5 mV. A weak calb pull-up with 150 fF
   closes the series switch slowly, for 0.74 mV at worst. Training must wait 1 us
   after cal falls before it locks the PRBS checker.

vref settling
   With 1.63 pF, vref took 33 ns to settle at the slow corners. The capacitor is now
   1.3 pF, which settles in 29.5 ns and divides the clock ripple by about 27.

Receiver clocking and back end
------------------------------

Slow clock comparator
   A mirror-loaded first stage put 600 ps on its output, because the wide pair's
   drain capacitance sits at a high impedance. rppd loads followed by current
   comparators replaced it.

Wide-device threshold
   A single-finger 28 um PMOS has a higher threshold than the 2 um reference, so the
   tail carried 4.8 times the reference current instead of 14. Finger widths are now
   matched (ng=10).

Demultiplexer race moved to phase B
   With the retiming latch open while ck is low, phase B's load enable arrived after
   its clock edge at slow and B's word slipped by one symbol. The latch now holds
   while ck is low, so B waits a full cycle, and A's hold is covered by the divider
   delay (``demux4``, every corner).

Slicer
------

Single PMOS StrongARM too slow
   Its latch settles near 0.55 V, where both device types are near threshold at
   slow_cold, and a 20 mV input took 543 ps. A two-stage comparator (PMOS
   integrating stage into an NMOS StrongARM) brought that to about 320 ps.

PMOS double tail
   The integrating nodes coupled through the hold devices' gate-drain capacitance,
   and a large imbalance (code -65 at zero input) gave the wrong decision. The
   topology was dropped.

SR latch loading the comparator
   Driven straight from the comparator outputs, the latch loaded them by an amount
   that depended on its state, which pulled each decision towards the last one. The
   latch has a state-independent input stage.

Decision memory
   The floating y nodes carried the last decision (6 mV at typical). A PMOS reset
   was added and about 3 mV of memory remains, which breaks monotonicity at
   slow_cold (``slicer_dac``). This is still open.

Threshold DAC driver resistance
   The R-2R ladders' drivers for bits 4 to 7 added enough resistance to bend the
   ladder, and they were made wider.

Clock delay line
----------------

Receiver clock insertion far over budget
   The clock receiver with its spine for 16 lanes and the local buffer came out at
   560 ps at typical and 891 ps at slow_cold (``clk_rx``), against 150 ps. The
   comparator takes about 190 ps on a 0.8 V/ns input and the 1.6 pF spine needs
   five inverting stages. A fixed delay D could not track this, so the forwarded
   clock now passes a 16-tap delay line (``clk_delay``) set by a phase scan.

Tap step against range
   Sixteen taps of one inverter type cannot give 500 ps of range at fast and a
   40 ps step at slow, because one inverter is 1.97 times slower at slow. The line
   is sized for the range (48 ps steps at fast, 97 ps at slow). Thirty-two taps are
   needed to meet both.

Taps alternating in step
   The first mux stage's transmission gates sat on the chain nodes, so the mux load
   depended on s0 and steps alternated 44 and 61 ps at fast. Each node now drives a
   half-size tap inverter.

Lane integration
----------------

Subcircuit defined inside another
   ``.include`` lines placed after a ``.subckt`` line made the included blocks
   local to that subcircuit, so the lane could not instance ``tx_driver`` at the
   top. Every hierarchy file has its includes above its ``.subckt`` line.

Wire resistor in a listed cell
   signoff's cell netlist has no ``Rparasitic``, so the pad's strap is a wide rppd
   of 1.7 ohm and the pad metal was cut to keep 200 fF at the pad.

Sampling phase from block figures
   A rule that set the clock tap from the CTLE delay, the clock insertion delay and
   the transmit clock skew missed the eye centre by about 100 ps in a typical lane
   run, because the slicer aperture and the clock pair's odd-mode delay are in no
   block figure. The lane bench now scans the eye in a short run without the
   receiver back end and sets the tap from that, which stands in for training.

Slicer thresholds from the DC transfer
   Codes set from the CTLE's DC transfer at the midpoints of the driver levels put
   the upper threshold 53 to 65 mV below its eye centre in a typical lane run, and
   13 symbols of 127 were wrong. The CTLE's peaking and the channel's ISI move the
   levels at the sampling instant away from the DC levels. Medians of each level in
   the eye scan were still 18 mV off for the upper eye, whose distributions are
   lopsided. The codes now put each threshold at its eye's centre from the eye scan,
   which lands within 4 mV of the full run's centres on the same data.

Eye scan cut off by its window
   A scan of 250 ps either side of the clock edge failed when the edge sat near a
   crossing, because the open eye ran past the window's end. The scan covers one
   unit interval either side, so an open eye always closes inside it.

Lane operating point at slow_cold
   The whole lane's operating point failed at slow_cold (-40 C, vddtx 1.26 V): gmin
   and source stepping both gave up, with nodes behind off transmission gates and
   the ESD diodes near floating. A run that fails so is repeated with a 1e12 ohm
   shunt on every node (``.options rshunt``), which lets gmin stepping finish and
   carries picoamps. The lane prints ``operating_point_shunt`` = 1 when it was used.
   KLU also converged, but changes the numerics of every run.

Lane run time
   With a 5 ps maximum step, 12 ns of lane took 300 s of CPU, where device
   evaluation of about 2,800 kit devices dominates and KLU did not help. A 20 ps
   maximum step took 119 s and moved the differential samples by at most 1.6 mV and
   the clock edges by 5 ps.

Bench traps
-----------

Comparison in ngspice control
   In a ``.control`` section ``>`` redirects output, so ``let bit = v > x`` wrote a
   file instead of comparing. Benches use ``gt``.

Measures printed as figures
   ``meas`` prints ``name = value``, which the bench runner collects as a figure.
   Intermediate measures go to ``/dev/null`` or are replaced by vector expressions.

DC sweep after a transient
   A ``dc`` sweep run after a ``tran`` of a pulse source read 0.40 V for a 0 V source.
   The DC sweep runs first.

Slicer, second pass
-------------------

Threshold DAC device count
   Each 2R leg of the two R-2R ladders was two resistors in series. A leg is now one
   resistor of twice the length, which takes the DAC from 54 to 36 rppd with its 32 MOS
   code drivers unchanged, and the slicer from 119 to 104 kit devices (63 to 66 MOS
   with the new reset and latch devices). In a one-slicer transient at slow the 36
   resistors took about a fifth of the run time, so the code drivers now dominate the
   DAC's cost. A differential ladder needs each bit and its complement from drivers on
   the analog supply, so they stay.

Decision memory from incomplete reset
   With the output latch fed through inverters only, 0.94 mV of memory remained at slow
   (the threshold after a high decision below the one after a low decision). The reset
   devices leave a few mV between out1 and out2 and between y1 and y2 after half a
   period. Each pair is now also shorted while ck is low, and x1 and x2 by an NMOS,
   which brought the memory to 0.13 mV at slow, typical and fast (``slicer_timing``,
   runs f_timing_slow, f_timing_typical, f_timing_fast). At slow_cold 0.81 mV remains
   (f_timing_slow_cold). Wider shorting devices and much larger threshold-gate
   capacitors did not change it. It grows to 2.06 mV when the latch-input inverters'
   PMOS is cut from 1 to 0.3 um (run exp/sk_sc), so it comes through those inverters,
   whose load depends on the output latch's state while the comparator is still near
   its metastable level. It is still open.

Output latch on the comparator outputs
   The output stage's pull-ups took their gates from out1 and out2, so the charge they
   drew depended on the latch state. The comparator now drives two equal inverters, and
   q comes from a tristate driver held by a weak feedback inverter.

Slow regeneration at the slow corners
   The comparator outputs fall together to about 0.53 V and regenerate from there, where
   both latch device types are near threshold. At slow the time constant was 68 ps. The
   integrating stage adds little gain, because its PMOS inputs run with about 0.45 V of
   overdrive. Doubling the latch devices and moving the trip point of the latch-input
   inverters below the metastable level brought it to 46 ps. A 1 mV input now reaches
   the output latch 382 ps after the clock at slow and 478 ps at slow_cold, against
   400 ps (``slicer_timing``, f_timing_slow and f_timing_slow_cold), and q follows
   about 145 ps later, still before the comparator's reset clears the latch input.

Late input steps reverse a slow decision
   At slow_cold a decision on -1.5 mV was reversed by a 100 mV step that reached the
   pins about 200 ps after the clock edge, while the comparator was still resolving
   (``slicer_timing`` sequence, run exp/dsc).
   The timing bench holds each 1 mV input for a second cycle. In the lane the next
   symbol's transition can arrive within that time, so a decision with little overdrive
   can follow the next symbol.

Aperture measurement
   The aperture delay is found by bisecting, in eight runs, the time of a step from 3 mV
   below to 3 mV above the threshold, fed through the CTLE output impedance. The
   decision flips where half of the comparator's sensitivity lies before the step's
   midpoint at the pins. The step's delay from the source to the pins, 150 to 190 ps, is
   timed on a large step in the same run. A window width from steps of unequal size
   relied on the line's single-pole shape and came out negative, so it is not printed.

Timing bench cost
   The timing bench with six slicers on the CTLE output took over 8 CPU minutes at slow,
   and one slicer alone costs about a tenth of that. The bench holds the slicer under
   test with the other five as 50 fF of input-pair capacitance per side, counts the
   slicer's kickback three times for the three slicers of a phase, and takes 60 to 80 s
   of CPU at one corner.

Untrimmed offset from channel-length mismatch
   Twenty fixed-seed samples at typical gave an untrimmed offset sigma of 12 mV against
   8 mV (``slicer_trim``, run f_trim20_typical). The kit draws each device's length with
   a sigma of 2 nm whatever its area, which at 0.13 um is 1.5 % of the current per
   device and about 5 mV of offset for each of the input and threshold pairs. Gate
   offsets of 10 mV moved the threshold by 5.6 mV on the strongarm input device, 4.1 mV
   on a latch NMOS and 0.8 mV on a latch PMOS (runs exp/o_m1, o_ln1, o_lp1, typical), so
   the second stage adds about 4.7 mV through the first stage's gain of 1.8. Longer
   input and threshold pairs are the fix, at the cost of input capacitance or of
   integration speed, and are not made yet. The trim still leaves at most 3.0 mV.

Threshold DAC read at slow_cold
   At slow_cold code 127 read 3.3 mV below code 126 (``slicer_dac``, run
   dac_slow_cold), because a decision near the threshold that the comparator had not
   handed to the output latch before its reset left q at the operating point, and the
   bisection read its sign at random. Each run now starts with q low, so such a
   decision reads low.

Trim search cost
   The search holds each code for 16 decisions at 1 GHz, and a sample takes 9 to 18
   rounds. With 20 ps steps in the rounds a sample costs about 49 s of CPU at typical,
   so 20 samples at four corners cost about 66 CPU minutes. Of the 231 rounds at
   typical, 39 gave between 6 and 10 high decisions, where the code sat next to the
   threshold and the decisions alternated, and the others gave 0 or 16.
