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

Demultiplexer and shared dividers
---------------------------------

Demultiplexer device count
   Each demux4 held 170 MOS, so the four of a lane held 680: four master-slave
   flops in the shift register and four more, each behind a load multiplexer, in the
   output register. The output register is now four static latches that read the
   shift chain's masters while a gated clock is open, in the low half of one cycle in
   four. The masters hold while ck is high, so the gated clock may close a few gates
   after the rising edge without a race, and the chain needs three flops and one
   extra master. A demux4 holds 88 MOS (``demux4``, typical,
   /work/runs/backend/margins/typical).

Load enable decoded ahead of its retiming latch
   With ck2 and ck4 decoded by an inverter and a NAND before a single retiming
   latch, phase a's enable reached the latch 17 ps before the falling edge that
   closes it at slow, so phase a loaded one cycle late and phase b's word came first
   (``demux4``, slow, /work/runs/backend/chk/dbg_slow). ck2 and ck4 are retimed by
   their own latches again and decoded behind them, which leaves phase a the time
   from ck2's arrival to the falling edge less one latch.

Transmit clock lines for sixteen lanes
   With the dividers moved out of the lanes, each lane buffers ck1, ck2 and ck4
   from lines that carry 60 fF of wire and fifteen more buffer inputs. Driven by one
   buffer and by the dividers' own outputs, ck1 arrived 77 ps and ck2 220 ps later
   than in the lane-local dividers at typical, which would have moved the forwarded
   clock against the data and left the last serializer stage little set-up at slow
   (``tx_serializer``, typical, slow and fast, /work/runs/backend/txnew). The ck0
   input buffer and the ck1 line driver are three and six buffers in parallel, the
   ck2 and ck4 lines have four each, and the dividers take ck0 straight. ck1 now
   arrives within 3 ps of the old delay at every corner. ck2 and ck4 are 80 to
   160 ps later, which moves the last stage's sampling towards the middle of its
   window, and the first symbol leaves within 5 ps of its old time.
