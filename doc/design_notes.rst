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

CTLE rework
-----------

The runs named here are hand runs of ``ctle_ac``, ``return_loss`` and ``vref_cal`` in
the run folder ``/work/runs/ctle``.

Gain peak at half the Nyquist frequency
   The first CTLE peaked at 0.40 GHz at slow with a DC gain of 0.98 (``base_ctle_slow``),
   because its 0.6 mW left a 1.25 kohm load and a 0.8 pF degeneration with the zero
   and first pole far below 1 GHz. The pair now carries about 0.4 mA a side into a
   720 ohm load, with 700 ohm and 0.92 pF of degeneration at the lane setting, and peaks
   at 1.00 GHz at typical (``final/ctle_ac_typical``).

Peaking drifting with the bias
   A resistor reference gave the pair 4.2 mS at slow against 5.4 mS at slow_cold, so
   the peaking at slow fell 0.7 dB below slow_cold (``s1``). A constant-gm reference
   makes gm follow 1/R, and the peaking now stays within 0.2 dB over the locked
   corners. Its current rises with temperature, so the output common mode spans
   0.20 V (slow_cold) to 0.32 V (slow), and 0.38 V at fast_hot_low.

Peak frequency window
   rppd and cap_cmim at their wcs and bcs corners move the zero and first pole by
   about 20 %, and ss at 125 C takes 3 % more, while the window of 0.8 to 1.25 GHz
   allows 22 %. The peak reads 0.805 GHz at slow and 1.232 GHz at fast. A blend of the
   constant-gm and resistor references steadied the common mode but raised the fast
   peak to 1.3 GHz (``h2``), so it was not kept. The bench now finds the peak on a
   grid of 200 points a decade, where 40 a decade gave steps of 6 %.

DC gain held below 1.2 by the output load
   At least 5 dB of peaking at 1 GHz at slow costs DC gain: the 85 fF of slicer load
   and about 45 fF of drain and overlap capacitance of the pair leave 1.07 at slow.
   Without the 85 fF load the same sizes give 5.6 dB at a gain of 1.17 (``x/noload_slow``).
   A wider pair adds as much load as it adds gm, and the 100 fF input budget stops it
   at 68 um (94 fF at typical).

Step response behind the ac response
   A 162 mV step at slow_cold reaches the output up to 56 mV later than the linear
   response of the same bench predicts, at 170 ps (26 mV at typical). The peaked
   output asks each side for about three quarters of its tail current when the output
   common mode is 0.2 V, and the line-side device nearly cuts off. Not fixed.
Model
-----

Channel fit with all of its delay taken out
   The vector fit of the victim's S21 with the whole smallest phase delay (371 ps)
   taken out gave poles near 12 GHz with residues of 1e19, a response of 160 at
   20 GHz and a pulse 30 times too large (blocks run at typical on commit a6b1d5f).
   Near the ladder's cut-off the remainder's phase turns quickly, and nothing above
   10 GHz holds the fit. About half of the delay is now taken out, eight complex pole
   pairs are fitted without a constant term, and the fit's pulse is within 0.2 mV of
   an FFT of the data for a 300 mV pulse.

FFT check on a coarse time grid
   The first FFT check of the channel's pulse sampled the 30 ps edges every 50 ps,
   which moved the edge and gave 35 mV of false difference. The check now samples
   every picosecond.

Termination away from 50 ohm
   At slow the receiver's input is 57.5 ohm (rppd at wcs), while the channel's S21
   and the driver's levels are taken at 50 ohm. The model put the middle eye 9 mV
   below the trimmed zero and no tap passed the phase search (blocks run at slow,
   commit a6b1d5f). The received wave is now scaled by 2 Rt/(Rt + 50), with Rt from
   the return-loss run. vref needs no such factor, because its own bench terminates
   the clock pair in the same resistors.
Logic
-----

Trim driven by frozen decisions
   In the logic bench (fault-free table, run folder logic/try) the first middle slicer's
   code ran towards full scale during offset trim. The checkers had been given a clock
   enable so that only the selected lane's runs during trim and adaptation, but the trim
   count reads its decisions from that checker's registered word, which then stood still.
   The selected lane's checker now runs in trim as well.

Outer slicer read through a stuck neighbour
   The outer slicers are read through the LSB, the exclusive OR of all three decisions of
   a phase. A slicer whose offset lies beyond the DAC range cannot be parked low, inverts
   the LSB, and drives the trim of its neighbour to full scale, so the failure was charged
   to the wrong slicer. Each outer trim now starts with one count at the parked code and
   reads the LSB relative to it.

Simulation time in Icarus
   The first bench took about 3 minutes of CPU for 20 us of training, where a whole
   training runs about 1 ms. Per-bit continuous assignments and functions in the PRBS
   checkers, automatic variables in the behavioural receiver and bit-wise non-blocking
   writes to the receiver inputs each cost far more in Icarus than the logic they model.
   The checkers and the transmit generator now work on whole vectors once a cycle, the
   idle checkers hold during trim and adaptation, and the behavioural receiver caches its
   decisions for every pattern position and writes whole input vectors.

Bench reference on the model's table
   The logic bench's own reference tap, taken from the table with the middle slicers at
   the CTLE offset, found no window on the model's table while the logic trained to tap
   23 without an error (good case, run folder logic/model). The model's samples at a tap
   that moves the sampling point by a unit interval belong to the neighbouring symbol, and
   the reference compared each entry with its own symbol. It now accepts a shift of up to
   two symbols, as the self-synchronising checkers do.

Unknown lane status in the dead-clock case
   Fifteen lanes read back as unknown in the dead-clock case (stand-in table, run folder
   logic/bench2). Icarus left a task's output unassigned when it was an element of an
   unpacked array; the logic had flagged every lane. The bench reads into a variable first.

CTLE gain, second attempt
-------------------------

The runs named here are hand runs of ``ctle_ac``, ``return_loss`` and ``vref_cal`` in the
run folder ``/work/runs/ctle2``. Each candidate was also judged by a linear eye estimate,
the product of the channel's .ac data and the CTLE's, with PRBS7 on the victim and both
neighbours, read as the smallest inner eye over +/-40 ps about the centre. The slow
channel serves slow and slow_cold, the typical channel the other corners. On this
estimate the first rework gives 51.4 mV at typical and 47.5 mV at slow (``base``).

The table gives the DC gain at typical, slow, slow_cold and fast, the peaking at 1 GHz
and the peak frequency at slow, the smallest saturation margin and the eye estimate at
typical and slow. Candidate A ran at typical and slow only.

=========  ===================  ==========================  ========  =========  ======  ===========
Candidate  Run                  DC gain                     Peaking   Peak       Margin  Eye
                                                            (dB)      (GHz)      (mV)    (mV)
=========  ===================  ==========================  ========  =========  ======  ===========
rework     ``base``             1.089, 1.071, 1.095, 1.102  5.21      0.805      25      51.4, 47.5
A          ``cand_a``           1.165, 1.121                4.47      0.717      -15     59.7, 50.7
B          ``cand_b``           1.523, 1.487, 1.494, 1.571  4.49      0.701      -50     74.9, 64.3
C          ``c1``               1.363, 1.317, 1.324, 1.418  5.67      0.824      54      58.7, 50.8
D          ``cand_d``           1.294, 1.227, 1.283, 1.348  5.58      0.824      84      56.2, 48.5
E          ``final``            1.375, 1.273, 1.353, 1.443  5.21      0.824      85      63.7, 57.2
F          ``final2``           1.383, 1.280, 1.362, 1.452  5.34      0.824      95      62.3, 55.3
=========  ===================  ==========================  ========  =========  ======  ===========

A, single stage with common-mode sinks
   NMOS sinks on the outputs, their gates at the output common mode through 8 kohm
   resistors, were to carry part of the tail current so that loads raised from 720 to
   890 ohm keep the output near 0.3 V. Below 0.37 V the sinks carry little current, the
   output common mode rose to 365 mV at slow, and the larger load lowered the output pole
   and put the peak at 0.72 GHz at slow. Dropped.

B, two stages
   The first stage drives only the gates of a second degenerated pair, which carries the
   85 fF slicer load. The gain rose to 1.5 with a wide eye, but the peak fell to 0.70 GHz
   at slow, and the second stage's tails lost saturation with their sources near 0.9 V.
   Extended as C.

C, two stages with a second tail bias
   The tails copy the reference current from a diode twice as wide as the core's, which
   lowers their overdrive, and the second pair's wells sit on its sources. With a 590 ohm
   first-stage load this gives 54 mV of margin at slow. A 0.12 pF capacitor across the
   second stage's degeneration restores 5.6 dB of peaking. Power reached 2.52 mW at
   fast, and fast_hot_low still failed with 378 mV of output common mode and -62 mV of
   margin. Extended as D.

D, common-mode feedback from the output
   An NMOS at the output common mode feeds current into the tail diode through a PMOS
   mirror once its threshold is passed, which happens at hot and fast corners only. The
   output common mode at fast_hot_low fell to 311 mV, but the first stage's line-side
   device there kept -11 mV of margin. Extended as E.

E, feedback from the first stage
   The feedback senses the first stage's common mode, the first-stage load falls to
   500 ohm, and the second stage carries a 150 ohm and 0.2 pF degeneration with its
   wells on vdd. It meets every figure of the budget at the four locked corners, and at
   fast_hot_low it gives 291 mV of output common mode, 52.5 mV of margin and a level ratio
   of 0.95. At slow_passives_fast the second stage's tails keep only 39 mV of margin.
   Continued as F.

F, tails at a lower overdrive
   The tail diode is three times as wide as the core's, and the tails grow to 300 um.
   The tails at slow_passives_fast gain 13 mV of margin, and the peaking at slow rises
   to 5.34 dB for 2 mV less eye. Kept.

The kept design at every corner it ran (``final2``, ``return_loss`` and ``vref_cal`` in
the same folder):

==================  =======  =====  =========  =====  ============  ==================  ==================
Figure              typical  slow   slow_cold  fast   fast_hot_low  slow_passives_fast  fast_passives_slow
==================  =======  =====  =========  =====  ============  ==================  ==================
DC gain             1.383    1.280  1.362      1.452  1.129         1.211               1.538
Peaking (dB)        5.54     5.34   5.47       5.39   4.87          5.06                5.91
Peak (GHz)          1.013    0.824  0.862      1.232  1.098         1.124               0.903
Output cm (mV)      298      305    216        301    294           318                 289
Margin (mV)         174      95     119        169    50.8          51.9                161
Level ratio         0.961    0.957  0.945      0.964  0.953         0.966               0.952
Power (mW)          2.10     1.84   1.31       2.47   2.20          2.35                1.94
Delay (ps)          74       92     95         62     74            74                  78
Return loss (dB)    25.9     21.3   22.0       25.8   26.2
Input cap (fF)      89       87     89         90     87
Vref disturb. (mV)  0.68     0.65   0.72       0.70   0.62
Eye estimate (mV)   62.3     55.3   58.6       68.0   58.4
==================  =======  =====  =========  =====  ============  ==================  ==================

At fast_hot_low the DC gain of 1.13 and the peaking of 4.87 dB stay short of the budget,
because the feedback takes current off the pairs there, and the margin of 50.8 mV is
close to its limit. At fast_passives_slow the gain of 1.54 passes the budget's top. Each
peaking step of pk0 or pk1 takes 0.7 to 0.8 dB off at typical, and pk1 low raises the
DC gain to 1.50 there. The output settles from a supply ramp at every corner run
(``final2/startup_*``), at slow only after the calibration switch has closed, about
300 ns.

Common-mode feedback of the wrong sign
   The first feedback drew its current out of the tail diode's node, which raises the
   diode's current and with it every tail. At fast_hot_low the output common mode rose to
   462 mV (``cand_wrongsign``). The sensing NMOS now drives a PMOS mirror that feeds
   current into that node instead.
Receiver clock path
-------------------

Comparator rest state at slow_cold
   The first clock receiver rested on ratioed current comparators whose pull-ups were 5 %
   stronger than their pull-downs, and in the lane at slow_cold its slicer clocks did not
   start. The receiver is now a chain of NMOS current-mode stages behind PMOS source
   followers, DC coupled to the pads, so a dead forwarded clock holds the static state of
   the pair (clkn high) and the first pad edge switches every stage (``clk_rx``, every
   corner, start-up in one cycle).

AC coupling at the receiver input
   A version with cap_cmim coupling into the first NMOS pair (0.5 ns) lost the first clock
   cycle, toggled the spine at random while the clock was dead, and removed the transmit
   clock's duty distortion (43.5 % high at the pads at slow). Phase A then followed the
   rising pad crossing 67 ps later than phase B followed the falling one, against one
   launch tap for both phases (``clk_rx``, slow, /work/runs/clock/v9_s). The input is DC
   coupled through PMOS followers, which lift the pads' 150 mV common mode to the NMOS
   gates.

Inverter delay at the slow corners
   A chain of fanout-3 inverters takes 65 to 75 ps a stage at slow and slow_cold and about
   50 ps at typical (a five-stage chain at each corner, /work/runs/clock/dc). A comparator
   followed by two inverters gave 510 to 555 ps at slow against 400 ps with one inverter
   (``clk_rx``, /work/runs/clock/v12_s and v13_s), so each clk_buf drives the slicer clocks
   with one stage.

Slicer clock pin
   One slicer's clock pin takes 25 fC per edge at slow, about 22 fF, so a phase's three
   slicers and their wire are about 80 fF rather than 45 fF (/work/runs/clock/dc, slc.sp).

Spine load of the lane comparators
   The spine was first loaded with 6 fF for each comparator input. A transient of one
   clk_buf at slow drew 3.9 fC from the input whose drain swings and 1.9 fC from the other
   for a 0.25 V step (6.3 and 3.2 fC with 8 um input devices), so each lane loads each
   spine line with 23 fF and a line carries about 500 fF with its metal
   (/work/runs/clock/cin). The comparator's input devices were cut to 4 um and the spine
   resistors to 150 ohm.

Slow settling of the received clock
   After a dead start the received clock settles over tens of nanoseconds, because the
   channel's skin-effect branches have time constants near 20 ns: at slow the pads' high
   time went from 423 ps in the second cycle to 472 ps in the 26th. The receiver's delay
   followed it by up to 2.5 ps for each ps (``clk_rx``, slow, /work/runs/clock/full2_slow),
   so the bench measures delay, duty and supply sensitivity over cycles 25 to 40.

Receiver clock insertion still over budget
   Each current-mode stage gains only about 1.5 at 1 GHz at the hot slow corners, where
   its 0.4 V swing meets an overdrive near 0.2 V, so the chain stays linear and its stages
   add about 45 ps each. The pad to spine delay is about 220 ps at slow, the comparator
   about 80 ps and the slicer clock driver about 130 ps, and the path misses its 150 ps
   budget by about a factor of three (``clk_rx``, /work/runs/clock/r2_*). Phase B, which
   switches on the smaller half of the asymmetric pad signal, is the marginal one at the
   slow corners.

Supply sensitivity of the clock path
   With 60 mVpp at 125 MHz on the receiver supplies the delay moves 24.9 ps peak to peak
   at slow_cold and 22.7 ps at slow, against 20 ps. With the noise on the clock receiver's
   supply alone it moves 15.3 ps, and on the lane's supplies alone 10.3 ps (slow_cold,
   /work/runs/clock/split_rxc and split_rx). The bias currents are set by rppd from the
   supply, so they move by about 5 % with the noise, and a supply-independent reference
   for clk_rx is the next step.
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

Launch delay reworks
--------------------

Two reworks of the launch delay were simulated and neither is in the lane yet, so
the sixteen-tap line with its binary select stays. Both runs were hand runs of
``clk_delay`` on their own branches.

Interpolated line of 64 codes
   Sixteen coarse stages, two 16-leaf trees and a four-unit interpolator with a
   Gray-coded select retimed inside the block (732 MOS). Its taps were not monotonic
   at any corner run, because a tree switch that carries no weight still moved an
   output edge by up to 82 ps, the wrap from the last tap to the first left pulses of
   193 ps at slow, and the duty moved by about 20 ps from code to code. The bench
   took 11 to 15 CPU minutes at one corner.

Coarse and fine line
   The sixteen coarse taps with a fine stage of two switched NMOS gate loads behind
   the tree, a six-bit binary select retimed by flops on the output's falling edge
   (340 MOS). Its taps rose in order at slow and fast, with steps of 4.5 to 55.3 ps at
   slow and a range of 724 ps at fast. The fine loads span only about 35 ps of the
   88 ps coarse step at slow, because a released load keeps its depletion charge, so
   the carries stay at 45 to 55 ps, and the narrowest pulse across a select change
   was 415 ps at slow and 407 ps at fast. It was not run at typical or slow_cold, nor
   in a lane, before this landing. The next try needs a stronger driver on the fine
   node and a fine range that spans a coarse step.

Lane trained on the model
-------------------------

Eye read at the clock crossing
   The first lane read its eye at the slicers' clock crossings, while the slicers
   decide 59 to 95 ps later (``slicer_aperture_ps``). The same typical lane, with
   the thresholds and the tap from an eye scan at the crossing plus 60 ps, carried
   all 127 symbols (lane bench at typical on the first lane's blocks, 416 bits). The
   lane now reads its eye, its sampling offset and each threshold at the aperture of
   its own corner.

vref of the model
   The model took vref from the vref bench, which drives the clock pair from an ideal
   source, and carried it through the channel's DC gain to 130 mV at typical. With
   the transmit clock lane's own SST units and the package in front, the clock
   receiver bench finds 140.7 mV. Trained on that model, the lane's codes sat 13 to
   37 mV above the eye centres, and 5 of 127 symbols were wrong (upper slicers a2
   and b2, from their saved decisions, lane bench at typical). The clock receiver
   bench now prints ``clock_vref_mv`` and the model takes vref from it.

CTLE fit at the slow corners
   The two-stage CTLE puts its output pole below its degeneration pole at slow and
   slow_cold, and the model's fit refused it, so the lane bench stopped before the
   transistor run. The response is the same with the two poles swapped, so the fit
   now orders them.

Serializer edge read from a stray print
   The model took the serializer's first edge from a ``meas`` line that printed
   ``tfirst``. Once that measure went to ``/dev/null`` the lane bench failed. The
   serializer bench prints ``serializer_first_edge_ns`` by name.

Lowest slicers at slow
   The trained lane at slow carried 119 of 127 symbols with every threshold within
   7 mV of its eye centre and an eye of 47.7 mV. Read from their own saved outputs,
   slicers a0 and b0 made all eight errors: at their threshold of -124 mV each
   decided 1 on four level-0 symbols whose input at the aperture was 28 to 53 mV
   below it. Their decisions fit a threshold 39 to 49 mV lower. Half of those
   symbols are followed by level 2 or 3 and the others follow level 1 or 2, so the
   slicer appears to weigh its input over a wider window than the aperture measured
   at code 0 suggests, which lets the neighbouring symbols in at a large DAC offset.
   The slicer bench measures the aperture at code 0 only, and it is not mended yet
   (lane bench at slow).

Launch delay, third attempt
---------------------------

Sixteen coarse taps of one inverter pair each feed a tree of transmission-gate
muxes, and a fine stage behind the tree adds one of four loads. The select stays
six plain binary bits, LSB first (tap = 4 x coarse + fine, s0 and s1 the fine
bits, s2 to s5 the coarse bits). The block holds 268 MOS and two cap_cmim, against
340 MOS in the second attempt.

Coarse tree in Gray order
   Three transmission-gate XORs turn the coarse bits into Gray code ahead of the
   select flops, and the tree's leaves hold the taps in Gray order. A coarse step
   then switches one tree level only, and that level's two inputs carry the old
   and the new tap. The binary tree of the second attempt switched up to four
   levels on a carry and showed taps far from both codes for a moment. The tree
   reads the inverted line nodes directly, without tap buffers.

Fine loads of metal-insulator-metal capacitors
   The fine node carries two cap_cmim loads of 2.9 and 6.0 fF, each switched to
   ground by an NMOS. A released load floats behind the switch's drain junction and
   keeps no depletion charge, so the fine range grows with the load. At slow the
   fine steps are 19.6 to 21.9 ps and the carries 18.0 to 26.3 ps.

Select flops clocked by the tree output
   Six flops load the select at the rising edge of the tree output (sel), while
   the fine node is low. The slaves are clocked by sel itself, without a clock
   inverter, to keep the clock-to-output delay short.

Tree of two gate levels between inverters
   A first tree had an inverter after every second gate level and 0.5 um tap
   buffers in front. The pulses at the tree output shrank to 250 ps at typical
   (run folder ``/work/runs/delay3/tune/dbg``), because the gate pairs behind the
   weak buffers gave slow, uneven edges. Each level now has a gate pair and an
   inverter, and the first level reads the line nodes directly.

Tree load on the line nodes
   Without tap buffers a line node carries its first-level gate and, while selected,
   that gate's output node. Which half of the nodes is loaded follows the lowest
   tree bit, so the coarse steps alternated between 84 and 105 ps at slow (run folder
   ``/work/runs/delay3/tune/slow2``). With first-level gates of 0.15 and 0.3 um, a
   small first-level inverter and line inverters 1.5 times as wide, the steps are 72
   to 94 ps, and the carries stay under 27 ps (``/work/runs/delay3/dly3_slow``).

Slow select flops
   With the slaves clocked through two inverters from sel and strong output
   inverters on the tree selects, the flops took 400 to 550 ps from sel to their
   outputs at slow. In the sweep, tap 8 read 82 ps short, because the select had
   not yet moved under the edge that was read (run folder
   ``/work/runs/delay3/dbg_sweep``). The slaves are now clocked by sel directly and
   the select drivers are sized to their levels.

Edges in flight during a switch
   A switch of the lowest tree level also moves the load on half of the line nodes
   under the edges already in the line, so the first edges after such a switch came
   up to 10 ps early, and the sweep read steps of 12 and 30 ps around them (slot of
   2.5 ns, run folder ``/work/runs/delay3/dly_slow``). The bench now reads each tap
   from the first clock edge that enters the line after the switch, with a slot of
   4.5 ns. The lane holds its tap, so only the bench meets this.

Select change lands one edge apart
   At slow the selects move 156 ps (fine bits) to 276 ps (coarse bits) after the
   rising edge of sel, which with the tree's own delay puts a first-level switch more
   than half a period after the edge at its inputs. The fine change then reaches the
   output one edge before the coarse change, so tap 11 to 12 shortens every low
   pulse by about three fine steps and tap 32 back to 31 shortens a high pulse by
   about 120 ps (``clk_delay_select`` bench at slow, run folder
   ``/work/runs/delay3/dbg_sel``). It is not mended. The switch of every level must
   land within half a period of the edge at its inputs at slow, which needs the
   flop clock from a point ahead of the tree output or a clock-to-output delay under
   about 100 ps at slow.

Pulse count of the wrap
   The select bench first required about two pulses a period on every line. The
   change from tap 63 to tap 0 stretches one pulse to about 1.2 ns and the return
   stretches one to 0.8 ns, because the delay moves by 1.31 ns at slow, so the wrap
   line carried 162 pulses where the others carried 202, and the bench printed no
   figures (run folder ``/work/runs/delay3/sel_slow``). Each line must now carry at
   least 1.5 pulses a nanosecond.

Benches
   The ``clk_delay`` bench sweeps one line through all 64 taps with a binary count,
   one tap every 4.5 ns, and reads each tap from the first clock edge that enters
   the line after the select has switched. It writes the 64 tap delays to
   ``clk_delay_taps.txt`` and costs 259 to 377 CPU seconds at one corner. The
   ``clk_delay_select`` bench drives three lines from one clock and moves their
   selects from tap 11 to 12, from 31 to 32 and from 63 to 0 at 20 instants that
   step through the period by 50 ps, each change returning half a 5.05 ns cycle
   later. It prints the narrowest pulse after the changes (``dly_min_pulse_ps``) and
   after the returns (``dly_min_pulse_back_ps``), and prints no pulse figure when a
   crossing is missing or a line carries too few pulses. It costs 322 to 437 CPU
   seconds at one corner.

Results
   The tables give the figures at the four locked corners. The sweep ran in
   ``/work/runs/delay3/dly3_slow`` at slow and ``/work/runs/delay3/dly_CORNER`` at
   the others, and the select bench in ``/work/runs/delay3/sel2_CORNER``.

   ========================  ========  ========  =========  ========
   Figure                    Typical   Slow      Slow_cold  Fast
   ========================  ========  ========  =========  ========
   ``dly_tap0_ps``           721.9     1033.6    789.4      505.2
   ``dly_range_ps``          923.1     1309.7    986.7      677.7
   ``dly_step_ps``           22.4      26.3      19.5       22.6
   ``dly_step_min_ps``       12.4      18.0      9.7        6.7
   ``dly_monotonic``         1         1         1          1
   ``dly_duty_min_pct``      49.2      49.6      49.5       49.3
   ``dly_duty_max_pct``      50.1      51.0      50.3       50.1
   ``dly_sweep_pulse_ps``    463.4     429.0     448.3      481.7
   ``dly_power_uw``          748.2     666.2     816.0      837.7
   ========================  ========  ========  =========  ========

   ===========================  ========  ========  =========  ========
   Figure                       Typical   Slow      Slow_cold  Fast
   ===========================  ========  ========  =========  ========
   ``dly_min_pulse_step_ps``    464.7     386.1     452.9      480.3
   ``dly_min_pulse_carry_ps``   459.9     433.3     452.1      475.7
   ``dly_min_pulse_wrap_ps``    491.6     488.6     494.2      490.1
   ``dly_min_pulse_ps``         459.9     386.1     452.1      475.7
   ``dly_min_pulse_back_ps``    416.5     375.0     442.3      233.8
   ===========================  ========  ========  =========  ========

   The taps rise in order at every corner, the largest step is 26.3 ps at slow and
   19.5 ps at slow_cold, and the range at fast is 678 ps, so the step and range
   budgets are met. The narrowest pulse after a select change misses 500 ps less one
   step at every corner, by 88 ps at slow, 28 ps at slow_cold, 18 ps at typical and
   2 ps at fast, for the reason given above. The narrowest pulse after a return includes the wrap from tap 0 to tap 63,
   a forward move of 678 ps at fast that leaves a 234 ps pulse whatever the instant.
