Design notes
============

Each entry is a design failure met while the lane was built, with its cause and the fix.
The runs named are bench decks under ``benches/`` at the corner given. A run is named by its
bench, corner and commit. A run on a variant of a commit had an uncommitted change on top of
it, and a run before a commit was made on the work that the commit then held, ahead of the
fix that it describes.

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

The runs named here are hand runs of ``ctle_ac``, ``return_loss`` and ``vref_cal``. The
first CTLE is that of commit a6b1d5f and the rework is commit e1013cc.

Gain peak at half the Nyquist frequency
   The first CTLE peaked at 0.40 GHz at slow with a DC gain of 0.98 (``ctle_ac`` at slow
   on commit a6b1d5f), because its 0.6 mW left a 1.25 kohm load and a 0.8 pF degeneration
   with the zero and first pole far below 1 GHz. The pair now carries about 0.4 mA a side
   into a 720 ohm load, with 700 ohm and 0.92 pF of degeneration at the lane setting, and
   peaks at 1.00 GHz at typical (``ctle_ac`` at typical on commit e1013cc).

Peaking drifting with the bias
   A resistor reference gave the pair 4.2 mS at slow against 5.4 mS at slow_cold, so
   the peaking at slow fell 0.7 dB below slow_cold (``ctle_ac`` at slow and slow_cold before
   commit e1013cc). A constant-gm reference
   makes gm follow 1/R, and the peaking now stays within 0.2 dB over the locked
   corners. Its current rises with temperature, so the output common mode spans
   0.20 V (slow_cold) to 0.32 V (slow), and 0.38 V at fast_hot_low.

Peak frequency window
   rppd and cap_cmim at their wcs and bcs corners move the zero and first pole by
   about 20 %, and ss at 125 C takes 3 % more, while the window of 0.8 to 1.25 GHz
   allows 22 %. The peak reads 0.805 GHz at slow and 1.232 GHz at fast. A blend of the
   constant-gm and resistor references steadied the common mode but raised the fast
   peak to 1.3 GHz (``ctle_ac`` at fast on a variant of commit e1013cc), so it was not
   kept. The bench now finds the peak on a grid of 200 points a decade, where 40 a decade
   gave steps of 6 %.

DC gain held below 1.2 by the output load
   At least 5 dB of peaking at 1 GHz at slow costs DC gain: the 85 fF of slicer load
   and about 45 fF of drain and overlap capacitance of the pair leave 1.07 at slow.
   Without the 85 fF load the same sizes give 5.6 dB at a gain of 1.17 (``ctle_ac`` at
   slow on a variant of commit e1013cc). A wider pair adds as much load as it adds gm, and
   the 100 fF input budget stops it at 68 um (94 fF at typical).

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

Model on the first lane
   The first model was read on the blocks benches of commit a6b1d5f at typical (the
   project's blocks bench) and at slow, fast and slow_cold (``scripts/bench.py blocks``
   with one job). None of them has ``slicer_aperture_ps``, so each was read with
   ``python3 -m model.bench FOLDER --aperture-ps 0``, at the clock crossing.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
        - Slow_cold
      * - channel fit, worst pulse difference against the FFT of S21 (mV, 300 mV pulse)
        - 0.21
        - 0.19
        - 0.24
        - 0.22
      * - channel fit against the deck's transient pulse (mV)
        - 0.02
        - 0.02
        - 0.02
        - 0.02
      * - CTLE fit: DC gain, zero, first and second pole (GHz)
        - 1.03, 0.080, 0.218, 1.32
        - 0.98, 0.065, 0.166, 1.03
        - 1.05, 0.099, 0.282, 1.68
        - 1.07, 0.067, 0.193, 1.10
      * - CTLE fit error up to 4 GHz (dB)
        - 0.012
        - 0.070
        - 0.014
        - 0.075
      * - predicted tap (taps passing)
        - 10 (5)
        - 2 (5)
        - 8 (4)
        - 4 (3)
      * - smallest inner eye at the predicted tap (mV)
        - 19.2
        - -30.2
        - 12.1
        - -4.0
      * - smallest windowed eye at the predicted tap (mV)
        - 13.0
        - 2.8
        - 10.2
        - 4.6
      * - smallest eye at 1e-12 over 16 lanes (mV)
        - -67.5
        - -134.9
        - -64.2
        - -126.8

   The lane comparison used the lane bench's own neighbour timing then. Its neighbours'
   drivers started 9.29 ns after the victim's first symbol left the serializer at
   typical, so their edges fell 0.57 unit intervals after the victim's. The transistor
   eyes are those of the lane bench at typical on commit 49b4f59 and of the lane benches
   at slow and fast in the sign-off run of commit 258a9f1, at the tap that each ran with.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical, tap 10
        - Slow, tap 3
        - Fast, tap 9
      * - transistor inner eyes (mV)
        - 19, 33, 27
        - 4.1 (smallest)
        - 8.5 (smallest)
      * - model inner eyes (mV)
        - 27.4, 36.9, 33.0
        - 7.8, 26.3, 20.7
        - 16.4, -0.1, 13.3
      * - AMI inner eyes (mV)
        - 27.4, 36.9, 33.0
        - 7.8, 26.3, 20.7
        - 16.4, -0.1, 13.3
      * - model and AMI error of the smallest eye (%)
        - 43, 43
        - 89, 89
        - 101, 101
      * - transistor and model sampling offset (ps)
        - -27.6, -8.5
        - 12.6, -15.0
        - 42.7, 61.0
      * - model's smallest eye at the transistor's sampling offset (mV)
        - 18.4
        - 15.9
        - 12.5

   At typical the model sampled 19 ps later in the eye than the transistor lane did. At
   the lane's own sampling offset its eyes were 18.4, 31.9 and 29.6 mV against the
   transistors' 19, 33 and 27 mV, so the gap lay in the timing chain rather than in the
   levels. A hand run of the channel deck that also wrote the clock pair's differential
   S21 put the clock's crossings 9.4 ps earlier than the data line's fit does (397.4
   against 406.8 ps), which is half of the gap. The neighbours' timing mattered as much.
   With edges aligned, as in a slice, the model gave 21.2, 21.5 and 19.2 mV at typical,
   and over all alignments of the neighbours its smallest eye ranged from -23 to 34 mV.
   The slow and fast lane runs used older threshold rules and made 63 and 9 symbol
   errors, so they were weak references. The AMI model agreed with the Python model
   within 0.01 mV at every corner. With the nominal table (the CTLE of zero 410 MHz,
   poles 1 and 2 GHz, DC gain 1.3) on the typical channel, the model gave 69 mV over the
   window and 30.7 mV at 1e-12 over 16 lanes.

Logic
-----

Trim driven by frozen decisions
   In the logic bench (fault-free table, hand run before commit 4f23b08) the first middle
   slicer's code ran towards full scale during offset trim. The checkers had been given a
   clock enable so that only the selected lane's runs during trim and adaptation, but the
   trim count reads its decisions from that checker's registered word, which then stood
   still. The selected lane's checker now runs in trim as well.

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
   23 without an error (good case, hand run before commit d36a4d0). The model's samples at
   a tap that moves the sampling point by a unit interval belong to the neighbouring
   symbol, and the reference compared each entry with its own symbol. It now accepts a
   shift of up to two symbols, as the self-synchronising checkers do.

Unknown lane status in the dead-clock case
   Fifteen lanes read back as unknown in the dead-clock case (stand-in table, hand run
   before commit f99a461). Icarus left a task's output unassigned when it was an element
   of an unpacked array; the logic had flagged every lane. The bench reads into a variable
   first.

CTLE gain, second attempt
-------------------------

The runs named here are hand runs of ``ctle_ac``, ``return_loss`` and ``vref_cal``. The
rework is that of commit 42c0525, E is commit 6b96615 and F commit 3299550, and A to D are
variants of commit 42c0525 that were not committed. Each candidate was also judged by a
linear eye estimate, the product of the channel's .ac data and the CTLE's, with PRBS7 on
the victim and both neighbours, read as the smallest inner eye over +/-40 ps about the
centre. The slow channel serves slow and slow_cold, the typical channel the other corners.
On this estimate the first rework gives 51.4 mV at typical and 47.5 mV at slow.

The table gives the DC gain at typical, slow, slow_cold and fast, the peaking at 1 GHz
and the peak frequency at slow, the smallest saturation margin and the eye estimate at
typical and slow. Candidate A ran at typical and slow only.

=========  ===================  ==========================  ========  =========  ======  ===========
Candidate  Commit               DC gain                     Peaking   Peak       Margin  Eye
                                                            (dB)      (GHz)      (mV)    (mV)
=========  ===================  ==========================  ========  =========  ======  ===========
rework     42c0525              1.089, 1.071, 1.095, 1.102  5.21      0.805      25      51.4, 47.5
A          variant of 42c0525   1.165, 1.121                4.47      0.717      -15     59.7, 50.7
B          variant of 42c0525   1.523, 1.487, 1.494, 1.571  4.49      0.701      -50     74.9, 64.3
C          variant of 42c0525   1.363, 1.317, 1.324, 1.418  5.67      0.824      54      58.7, 50.8
D          variant of 42c0525   1.294, 1.227, 1.283, 1.348  5.58      0.824      84      56.2, 48.5
E          6b96615              1.375, 1.273, 1.353, 1.443  5.21      0.824      85      63.7, 57.2
F          3299550              1.383, 1.280, 1.362, 1.452  5.34      0.824      95      62.3, 55.3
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

The kept design at every corner it ran (``ctle_ac``, ``return_loss`` and ``vref_cal`` on
commit 3299550):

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
(start-up runs of ``ctle_ac`` on commit 3299550), at slow only after the calibration
switch has closed, about 300 ns.

Common-mode feedback of the wrong sign
   The first feedback drew its current out of the tail diode's node, which raises the
   diode's current and with it every tail. At fast_hot_low the output common mode rose to
   462 mV (``ctle_ac`` at fast_hot_low before commit 6b96615). The sensing NMOS now drives
   a PMOS mirror that feeds current into that node instead.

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
   launch tap for both phases (``clk_rx`` at slow before commit d733636). The input is DC
   coupled through PMOS followers, which lift the pads' 150 mV common mode to the NMOS
   gates.

Inverter delay at the slow corners
   A chain of fanout-3 inverters takes 65 to 75 ps a stage at slow and slow_cold and about
   50 ps at typical (a hand deck of a five-stage chain at each corner, with main at commit
   a6b1d5f). A comparator
   followed by two inverters gave 510 to 555 ps at slow against 400 ps with one inverter
   (``clk_rx`` at slow before and on commit 72a4a99), so each clk_buf drives the slicer
   clocks with one stage.

Slicer clock pin
   One slicer's clock pin takes 25 fC per edge at slow, about 22 fF, so a phase's three
   slicers and their wire are about 80 fF rather than 45 fF (a hand deck of one slicer at
   slow, with main at commit a6b1d5f).

Spine load of the lane comparators
   The spine was first loaded with 6 fF for each comparator input. A transient of one
   clk_buf at slow drew 3.9 fC from the input whose drain swings and 1.9 fC from the other
   for a 0.25 V step (6.3 and 3.2 fC with 8 um input devices), so each lane loads each
   spine line with 23 fF and a line carries about 500 fF with its metal
   (a hand deck of one clk_buf at slow before commit 42249a6). The comparator's input
   devices were cut to 4 um and the spine resistors to 150 ohm.

Slow settling of the received clock
   After a dead start the received clock settles over tens of nanoseconds, because the
   channel's skin-effect branches have time constants near 20 ns: at slow the pads' high
   time went from 423 ps in the second cycle to 472 ps in the 26th. The receiver's delay
   followed it by up to 2.5 ps for each ps (``clk_rx`` at slow before commit 42249a6),
   so the bench measures delay, duty and supply sensitivity over cycles 25 to 40.

Receiver clock insertion still over budget
   Each current-mode stage gains only about 1.5 at 1 GHz at the hot slow corners, where
   its 0.4 V swing meets an overdrive near 0.2 V, so the chain stays linear and its stages
   add about 45 ps each. The pad to spine delay is about 220 ps at slow, the comparator
   about 80 ps and the slicer clock driver about 130 ps, and the path misses its 150 ps
   budget by about a factor of three (``clk_rx`` at the locked corners before commit
   42249a6). Phase B, which switches on the smaller half of the asymmetric pad signal, is
   the marginal one at the slow corners.

Supply sensitivity of the clock path
   With 60 mVpp at 125 MHz on the receiver supplies the delay moves 24.9 ps peak to peak
   at slow_cold and 22.7 ps at slow, against 20 ps. With the noise on the clock receiver's
   supply alone it moves 15.3 ps, and on the lane's supplies alone 10.3 ps (``clk_rx``
   at slow_cold on commit 1b8b192). The bias currents are set by rppd from the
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
   which brought the memory to 0.13 mV at slow, typical and fast (``slicer_timing`` on
   commit ff96dee). At slow_cold 0.81 mV remains (the same bench and commit). Wider
   shorting devices and much larger threshold-gate capacitors did not change it. It grows
   to 2.06 mV when the latch-input inverters' PMOS is cut from 1 to 0.3 um
   (``slicer_timing`` at slow_cold on a variant of commit ff96dee), so it comes through
   those inverters, whose load depends on the output latch's state while the comparator is
   still near its metastable level. It is still open.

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
   400 ps (``slicer_timing`` at slow and slow_cold on commit ff96dee), and q follows
   about 145 ps later, still before the comparator's reset clears the latch input.

Late input steps reverse a slow decision
   At slow_cold a decision on -1.5 mV was reversed by a 100 mV step that reached the
   pins about 200 ps after the clock edge, while the comparator was still resolving
   (a ``slicer_timing`` sequence at slow_cold before commit ff96dee).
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
   8 mV (``slicer_trim`` at typical on commit 2769e9d). The kit draws each device's length
   with a sigma of 2 nm whatever its area, which at 0.13 um is 1.5 % of the current per
   device and about 5 mV of offset for each of the input and threshold pairs. Gate offsets
   of 10 mV moved the threshold by 5.6 mV on the strongarm input device, 4.1 mV on a latch
   NMOS and 0.8 mV on a latch PMOS (``slicer_timing`` at typical on three variants of
   commit ff96dee), so the second stage adds about 4.7 mV through the first stage's gain
   of 1.8. Longer input and threshold pairs are the fix, at the cost of input capacitance
   or of integration speed, and are not made yet. The trim still leaves at most 3.0 mV.

Threshold DAC read at slow_cold
   At slow_cold code 127 read 3.3 mV below code 126 (``slicer_dac`` at
   slow_cold before commit feb7323), because a decision near the threshold that the
   comparator had not handed to the output latch before its reset left q at the operating
   point, and the bisection read its sign at random. Each run now starts with q low, so
   such a decision reads low.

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
   extra master. A demux4 holds 88 MOS (``demux4`` at typical on
   commit 8846ea6).

Load enable decoded ahead of its retiming latch
   With ck2 and ck4 decoded by an inverter and a NAND before a single retiming
   latch, phase a's enable reached the latch 17 ps before the falling edge that
   closes it at slow, so phase a loaded one cycle late and phase b's word came first
   (``demux4`` at slow before commit 4c4ae02). ck2 and ck4 are retimed by
   their own latches again and decoded behind them, which leaves phase a the time
   from ck2's arrival to the falling edge less one latch.

Transmit clock lines for sixteen lanes
   With the dividers moved out of the lanes, each lane buffers ck1, ck2 and ck4
   from lines that carry 60 fF of wire and fifteen more buffer inputs. Driven by one
   buffer and by the dividers' own outputs, ck1 arrived 77 ps and ck2 220 ps later
   than in the lane-local dividers at typical, which would have moved the forwarded
   clock against the data and left the last serializer stage little set-up at slow
   (``tx_serializer`` at typical, slow and fast before commit 8846ea6). The ck0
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

Model agreement
---------------

The row asks that the model's and the AMI model's smallest inner eye at the lane's tap
lie within 20 % of the transistor lane's at every corner. The lane benches of commit
875792c gave 16.0 % at typical, 24.0 % at slow, 21.8 % at slow_cold and 10.5 % at fast,
with model eyes of 36.1, 36.3, 51.4 and 71.5 mV against the transistors' 31.1, 47.7, 42.2
and 64.7 mV. The model's smallest eye at 1e-12 over 16 lanes was 3.1, -4.5, -1.4 and
8.1 mV on the same blocks, in the same order. At typical the transistors' level 3 sat
about 19 mV below the model's at the slicer inputs while the model's static curve was
nearly straight there, which first looked like compression in the CTLE's large-signal
steps that the linear filter does not follow. This attempt
split the difference with the saved waveforms of those four lane runs, used only to
diagnose, and refitted the CTLE from a new block deck on a branch. The row is still
missed, and the refit is not in the model.

Where the model and the transistors part
   The model's pad wave, fitted in time to the transmit pad and laid over the receive
   pad, agrees within 3 ps and 2.4 % of gain at every corner (8 to 9 mV rms, with
   the neighbours' crosstalk in both). vref agrees within 0.3 mV. The CTLE output of
   the lane led the model's by 19.5, 23.5, 29.5 and 13 ps (typical, slow, slow_cold,
   fast) at 0.94 to 0.97 of its gain. The slicers' sampling instants, taken from the
   transmit pad's eye centre, came 43, 37, 34 and 40 ps earlier in the lane than the
   model puts them for phase A, and 55, 47, 55 and 56 ps earlier for phase B. The clock
   receiver bench puts phase B 0.2 to 1.2 ps after half a period (9 ps before it at
   slow), while in the lane it fell 10 to 20 ps before. Measured in each one's own
   eye, the lane sampled 29.2, 2.0, 65.6 and 54.6 ps before its eye centre and the
   model, at the lane's tap, 4.0 and 19.0 ps after it at typical and slow and 41.0 and
   24.5 ps before it at slow_cold and fast, so the model read its eye 21 to 33 ps later
   than the lane did. The waves are those of the four lane benches of commit 875792c.

How much of it is the CTLE
   The lane's CTLE output is reproduced well by the model's form. A static curve, the
   two-pole filter and a pure delay fitted to the lane's own receive pad and CTLE
   output (a diagnosis, never used by the model) give eyes of 49.9, 30.8 and 32.3 mV
   at the lane's own sampling instants at typical, against the transistors' 50.2,
   33.1 and 31.1 mV, and 53.0, 50.5 and 55.5 mV at slow against 54.4, 47.7 and 52.8 mV.
   The outer levels are compressed by up to 8 mV on average at typical and 12 mV at
   fast beyond that fit, and not at slow. The 19 mV by which level 3 looked
   compressed at typical is mostly the model sampling elsewhere on the waveform. At
   slow_cold, where the lane sampled 66 ps before its eye centre, the same fit is 14 mV
   off on two eyes, because the samples lie on the eye's steep flank.

CTLE delay from the largest step
   The model's pure delay set the half-way crossing of the CTLE bench's step, from the
   mid level to the top level, to ``ctle_delay_ps``. That step is the largest the line
   makes and crosses later than the steps of a pattern. A ``ctle_pattern`` deck, tried on a branch,
   sends the model's PRBS7 pattern through the data channel into the pad, termination
   and CTLE, loaded with the lane's six slicers at code zero and their routing. The
   refit took gain, zero, both poles and delay from one period of its output. On that
   output the .ac fit with the step delay is 10.3, 14.1, 19.1 and 7.3 mV rms off and
   the pattern fit 4.3, 4.2, 6.5 and 4.1 mV (typical, slow, slow_cold, fast). The
   fitted delay is 39.3, 50.0, 46.3 and 33.0 ps against the step's 50.6, 62.6, 67.2
   and 42.6 ps. A hand run of the CTLE bench with vref at the lane's 140.7 mV gave the
   same DC gain (1.383) as at 150 mV, so the reference's level does not explain the
   lane's lower gain. The lane saves the receive pad and not the pad core, so part of
   the gain and delay differences may lie in the pad (hand runs of ``ctle_pattern`` at
   the four corners, and of ``ctle_ac`` at typical, on the circuits of commit 875792c).

Result of the attempt
   A script on the branch formed the lane figures again from the saved lane runs with
   the new deck's output at each corner. The pattern fit makes the model's CTLE
   earlier by 10 to 21 ps, and with the sampling instants unchanged the model now reads
   its eye 41 to 58 ps later than the lane did, so the errors grew at three corners.

   ==========  ===========  ==============  ===============  ======================
   Corner      Transistor   Model and AMI   Model and AMI    Model at the lane's
               eye (mV)     before (%)      after (%)        sampling offset (mV)
   ==========  ===========  ==============  ===============  ======================
   typical     31.1         16.0            30.7             29.6
   slow        47.7         24.0            39.1             35.1
   slow_cold   42.2         21.8            30.6             40.5
   fast        64.7         10.5            10.2             69.9
   ==========  ===========  ==============  ===============  ======================

   The AMI model agrees with the model within 0.02 % at every corner. The error that
   remains is the sampling instant. It sums the transmit skew bench, the launch delay's
   taps, the data line's delay for the clock pair, the clock receiver bench's
   insertion and the slicer's aperture, taken from five benches with different
   drivers and loads, and it comes out 34 to 56 ps late. The clock pair's own ladder
   is about 9 ps faster than the data line, which explains part of it. A hand run at
   typical that joined the transmit skew bench's transmitter at tap 0 to the data
   channel, the receive front end, the clock channel, the clock receiver and six
   slicers put the slicer clock A 246 to 252 ps after the transmit eye centre, drifting
   down by about 1.5 ps a cycle because its 30 ns did not let vref settle. The block
   figures sum to 234 ps there, and the lane gives 191 ps once its tap's 189 ps is
   taken off. The lane's own clock tree is therefore the likeliest place of the
   difference, and the run is too short to say more (a hand deck at typical on the
   circuits of commit 875792c). A bench
   that carries the forwarded clock from the launch delay at a tap through the clock
   channel and the clock receiver to the slicer clocks, against the data eye at the
   transmit pad, would give the model that sum in one figure. The ``ctle_pattern``
   deck costs about 400 CPU seconds a corner (six clocked slicers over 75 ns).

   The refit was left out of the model, which keeps the .ac fit and the step's delay,
   because it made the row worse at three corners and the deck added 400 CPU seconds to
   each blocks and lane bench. The sampling instant is the next thing to mend.

Slicer, third pass
------------------

Lowest slicers at slow, replayed
   The saved slicer inputs and phase A clock of the lane bench at slow on commit 875792c,
   replayed into one slicer of that commit at code -43, gave the lane's own decisions at
   all 78 phase A instants from 30 to 108 ns, including its five errors in that span. Before
   each clock edge the threshold gates held their difference within 0.5 mV of
   -118.9 mV, and the last decision moved it by 0.17 mV, so neither DAC settling nor
   kickback on the gates explains the errors. The aperture at code -45 was 100 ps
   against 94 ps at code 0 (``slicer_timing`` at slow on the slicer of commit 875792c), too
   little to take in a neighbouring symbol.

Threshold gain set by the input common mode
   The input pair and the threshold pair shared one tail. The threshold gates sit at
   0.25 V at slow, while the CTLE output's common mode is 0.31 V in the lane and rises
   to 0.35 V during each integration from the slicers' own kickback. The DAC bench
   drives 0.275 V. With less overdrive the input pair loses tail current to the
   threshold pair, so the threshold grows with the input common mode, most while the
   tail is still rising at the start of the integration. At code -43 the threshold
   was -101, -116, -135 and -157 mV at 0.214, 0.26, 0.307 and 0.347 V of input common
   mode at slow, and -97 to -171 mV at slow_cold (``slicer_dac`` at slow and slow_cold
   with the common mode moved, on the slicer of commit 875792c). At code 0 the effect
   vanishes, so the timing bench and the middle slicers never showed it.

Split tail
   Each pair now has its own half of the tail switch, 5 um each for the same total
   width, and each pair's current is held by its own switch drop. At code -43 the
   threshold reads -109, -117, -127 and -137 mV over the same common modes (the same runs
   at slow on commit ba7d86e), half the former slope. Replayed on the lane's 127 symbols at
   slow, slicers a0 and b0 made no error in their 63 and 64 decisions, where each made
   4 in the lane (``slicer_replay`` of a0 and b0 at slow on commit 66aa69a). At
   the four locked corners the decision time and the clock to output moved by less than
   1 %, the memory not at all, the aperture at code 0 by at most 2.4 ps and the power
   by 1 %, and the kickback stayed below 0.5 mV (``slicer_timing`` at the
   four locked corners on commit 66aa69a). The DAC's mean step at slow fell from 2.90 to
   2.84 mV, because the shared tail had raised its gain at the bench's common mode
   (``slicer_dac`` at the four locked corners on commit 66aa69a).

Floating tails at the operating point
   With the two tails apart, the DAC bench read code 16 at fast 1.2 mV high and
   printed a step of 4.26 mV (``slicer_dac`` at fast on commit ba7d86e). While ck is low
   the threshold pair's tail floats at a voltage set by leakage, and its operating point
   moved by 2 mV from one bisection run to the next, enough to flip a decision 1.2 mV from
   the threshold (repeated ``slicer_dac`` runs at fast on commit ba7d86e). An NMOS now
   joins the two tails while ck is low, and the step is 3.32 mV (``slicer_dac`` at fast on
   commit 66aa69a).

Aperture at the outer code
   The timing bench also finds the threshold and the aperture at code -45, on the
   second clock edge after the operating point, and prints
   ``slicer_aperture_outer_ps``. The threshold gates settle over several periods after
   the operating point, so a threshold read on a later edge did not hold for the
   aperture runs and the search ran into its window. The aperture at code -45 differs
   from the one at code 0 by -5 to +14 ps over the four corners.
   With this search and the memory reading below, the bench takes about 125 s of CPU
   at slow, against 64 s before.

Common mode still open
   The threshold still moves by about 0.2 mV for each mV of input common mode at slow
   and 0.3 mV at slow_cold at code -43. The CTLE's output common mode is 0.30 to
   0.31 V at typical, slow and fast, but 0.21 V at slow_cold, where the threshold at
   code -43 sits about 13 mV closer to zero than at the DAC bench's 0.275 V (the
   common-mode runs at slow_cold on commit ba7d86e, before the tails were joined).
   Tracking the input common mode on the threshold gates would need a resistive sense
   on the CTLE output, which loads it with six slicers, so it is not made.

Decision memory at slow_cold, third attempt
   The memory stayed at 0.81 mV whatever was changed on the output side at slow_cold:
   a q pull-down of 4 um instead of 2 um, and the pull-down driven through two more
   inverters, both left it at 0.81 mV, and a pull-down of 0.5 um raised it to 1.19 mV
   (``slicer_timing`` memory and decision runs at slow_cold on three variants of
   commit 66aa69a). Joining the two tails with a PMOS on ck instead of
   the NMOS on the inverted clock also left it at 0.81 mV (a fourth variant). At slow_cold
   the tails sit near 0.77 V while ck is low, so the NMOS joins them only at the other
   corners. None of these is kept.

Source settling in the memory figure
   The timing bench changes its level 870 ps before each test edge, and through the
   CTLE output impedance the pins still carry part of the previous level at the edge.
   With the slicer's clock stopped the pins differ by 0.36 mV at slow_cold and 0.38 mV
   at slow between the test after a low decision and the test after a high one, 30 ps
   before the edge (``slicer_timing`` at slow_cold and slow with the clock stopped, on
   commit 66aa69a). This lowers the threshold read
   after a high decision, the same sign as the printed memory. The bench now reads that
   residue at the sampling instant in a run with the clock stopped and prints the
   memory without it as ``slicer_memory_pins_mv``: 0.57 mV at slow_cold, 0.11 mV at
   slow, 0.003 mV at typical and 0.07 mV at fast, against 0.81, 0.125, 0.125 and 0.125
   mV for ``slicer_memory_mv`` (``slicer_timing`` at the four locked corners on commit
   0f63124). Both carry the 0.06 mV
   resolution of the threshold search. ``slicer_memory_mv`` is unchanged, and the
   memory at slow_cold stays above 0.5 mV either way.

Decision time at slow_cold
   The decision at 1 mV still reaches the output latch 478 ps after the clock at
   slow_cold against 400 ps. The variants above moved it by at most 6 ps, and no other
   change was tried.

Lane run time
-------------

The lane deck was measured at typical with ngspice's own statistics (``rusage all``)
and with the CPU time of the ngspice process. CPU seconds on the shared machine vary
by 10 to 15 % from run to run, so the settings were compared by their Newton
iterations and time points over the first 20 ns of the lane.

Where the time goes
   The lane at typical is 9,731 circuit equations. Over 20 ns it took 253 CPU s, of
   which 57 s went to the operating point and 191 s to the transient. Device
   evaluation (matrix load) took 159 s of the transient and factor and solve 25 s, so
   the matrix solver is not where the time goes. The run accepted 1,791 time points,
   about 90 in each nanosecond, at 4.5 Newton iterations each, and rejected 242. With
   the receiver back end (slicers, decoders and demultiplexers) replaced by its input
   loads, as in the phase run, the lane is 5,793 equations and took 133 CPU s for
   1,783 time points. The back end therefore costs about half of the CPU time of each
   time point but does not set the step. The step appears to be set by the edges in
   the front end and by the sources, whose corners are breakpoints about 80 ps apart.

Operating point
   Without the node shunt, dynamic gmin stepping, true gmin stepping and source
   stepping all fail at typical, and the transient operating point ran for more than
   10 minutes before it was stopped (lane deck at typical without the shunt, on commit
   875792c). The lane deck
   now carries ``.options rshunt=1e12`` from the start instead of repeating a failed
   run with it, so the result is the one the retry gave and the failed attempt, about
   6 CPU minutes at typical, is saved. With the shunt the operating point takes 2,320
   iterations at typical, and 434 without the back end. At slow it needs the transient
   operating point, which then succeeds. The figure ``operating_point_shunt`` is gone,
   since every run now carries the shunt.

Settings tried
   Each setting was tried alone over 20 ns at typical, on the lane deck of commit
   e98a5b0.

   ======================================  ==========  ========  ========  ======  ====
   Setting                                 Iterations  Accepted  Rejected  CPU s   Kept
   ======================================  ==========  ========  ========  ======  ====
   sparse solver, trap, trtol 7, 20 ps     8,048       1,791     242       253     yes
   KLU, no operating point                 none        none      none      81      no
   maximum step 40 ps                      8,351       1,721     336       260     no
   gear integration                        11,645      2,403     602       351     no
   abstol 1e-10, vntol 1e-5                7,848       1,782     242       248     no
   trtol 14                                7,105       1,632     95        259     no
   ======================================  ==========  ========  ========  ======  ====

   ngspice 45 on this machine is built with KLU but uses the sparse solver unless
   told. Under KLU the operating point fails with a singular matrix at the PSP noise
   node of a slicer transistor, shunt or not, and factor and solve are a tenth of the
   time anyway. A larger maximum step and gear integration take more time points. The
   looser absolute tolerances save 2 % of the iterations. A doubled trtol saved 12 %
   of the iterations, and over the whole lane 1,167 CPU s against 1,413 s
   (whole lane at typical with trtol 14 on commit e98a5b0), with no slicer decision
   changed, but it moved the inner eye by 0.9 mV and the sampling instants by up to 4.7
   ps, more than the half millivolt that the lane may move, so it is not kept. The deck
   saves 36 vectors and writes them once at the end, which is not a measurable part of the
   run.

Block runs of the lane bench
   The lane bench repeats eleven block decks at its corner, because benches share no
   results. The table gives the CPU time of each at typical, run one at a time, and
   what the lane and the model read from it.

   ===============  ======  =============================================================
   Deck             CPU s   Read by the lane bench
   ===============  ======  =============================================================
   tx_skew          81      ``tx_clock_skew_ps`` (model timing)
   tx_serializer    55      ``serializer_first_edge_ns`` (neighbour timing of the model)
   slicer_timing    70      ``slicer_aperture_ps`` (sampling instants, model)
   clk_delay        188     the sixteen tap delays
   slicer_dac       96      ``dac_offset_mv`` and ``dac_lsb_mv`` (codes to thresholds)
   vref_cal         111     nothing
   clk_rx           200     ``clock_vref_mv``, the insertion delay, the A to B skew and the jitter
   tx_driver        37      the four line levels (model)
   ctle_ac          3       gain and level data, ``ctle_delay_ps`` (model)
   return_loss      1       input impedance data (model termination)
   channel          8       S-parameter and pulse data (model)
   ===============  ======  =============================================================

   The eleven decks take 848 CPU s at typical and 865 s at slow. The vref bench feeds
   nothing in the lane bench and can be left to the blocks bench. The DAC bench sweeps
   all 256 codes for its monotonicity and range, where the lane needs only the offset
   and the step, and the slicer timing bench goes on to the decision time,
   clock-to-output delay and kickback after the aperture. A version of each that stops
   at what the lane reads would save most of their 166 s. The model's block figures
   (statistical eye over sixteen lanes and bathtub) take 29 CPU s of Python in the
   lane bench, which the blocks bench prints as well, but the plot target reads the
   bathtub from the lane bench's folder.

Whole lane runs
   The lane deck with the shunt from the start took 1,413 CPU s at typical for 10,765
   time points and 46,905 transient iterations (lane deck at typical on commit e98a5b0),
   against 1,787 s of ngspice in the sign-off run of commit 875792c (its lane_cpu_s less
   its training), where a failed run came first. Its waveforms and figures are the
   sign-off run's to the last digit. At slow, with the tap and codes that training found
   on the model of that corner, the lane took 1,418 CPU s (lane bench at slow on commit
   e98a5b0) and
   gave the sign-off result again, an inner eye of 47.7 mV and 8 symbol errors, all
   from slicers a0 and b0.

   =========================  ==========  ============  =========
   CPU s at typical           Sign-off    This change   Proposed
   =========================  ==========  ============  =========
   block decks                848         848           about 630
   model block figures        29          29            29
   training on the model      159         159           159
   lane transient             1,787       1,413         1,413
   =========================  ==========  ============  =========

   The proposed column is an estimate that drops the vref bench from the lane bench
   and stops the DAC and slicer timing benches at what the lane reads. The model and
   AMI comparison after the lane run was not timed. Even so the lane bench stays near
   37 CPU minutes against its budget of 15, because the lane transient alone takes 24.
   Reaching the budget needs the transient cut to about a third, by fewer time points
   or fewer devices in the run, and none of the simulator's settings gives that
   without moving the result.

Receiver clock path, third attempt
----------------------------------

The runs named here are hand runs of ``clk_rx``, at slow unless another corner is given,
with 60 mVpp at 125 MHz on the receiver supplies where the supply move is quoted. The
second attempt as committed is that of commit 875792c, the beta multiplier bias is commit
581f102 and the kept design commit acda8a8. Each step was also run with the crossing of
each stage printed for cycles 25 to 40.

The table gives the insertion delay and its peak-to-peak move at slow for each step.

=============================================  ==================  =========  ====
Step                                           Commit              Insertion  Move
                                                                   (ps)       (ps)
=============================================  ==================  =========  ====
second attempt as committed                    875792c             465.8      22.8
beta multiplier bias                           581f102             436.4      20.2
beta multiplier, 14 um mirror load             variant of 581f102  477.2      27.0
beta multiplier, 8 um comparator inputs        variant of 581f102  406.6      11.9
the same with their spine load, 100 ohm spine  acda8a8             420.0      12.1
=============================================  ==================  =========  ====

Where the supply move came from
   Split by stage at slow on commit 875792c, the pads to the spine moved 3.3 ps peak to
   peak and the lane's comparator and slicer clock driver the rest of 22.8 ps.
   With the noise on the clock receiver's supply alone the comparator's output moved
   13.4 ps, with the noise on the lane's supply alone 8.0 ps at
   the slicer clock. The comparator's tail device sits at 0.13 to
   0.16 V (the 14 um mirror variant), in triode under input devices with about 0.9 V of gate
   voltage, so its current follows the spine's common mode, which the load resistors tie
   to the clock receiver's supply.

Bias from the supply
   The rppd bias of clk_rx and of each clk_buf moved its current by about 11 % peak to
   peak with the noise, 60 mV against about 0.55 V across the resistor. Each now has a beta multiplier (a 4:1 NMOS pair with rppd in
   the source of the wide device, long PMOS mirrors) and a start-up device that an
   inverter on the diode's gate turns off once the core runs. Its output moves 2.8 %
   from 1.08 to 1.32 V (a DC sweep of the bias core on commit 581f102). The current rises
   from slow_cold to slow by 1.6 times, as a constant-gm reference does, so the outputs
   are sized for the old currents at slow_cold. From a 100 ns supply ramp with every node
   at zero the core starts at slow_cold, fast, slow_passives_fast and fast_passives_slow
   (supply ramps of the bias core on commit acda8a8). Without its start-up device it also
   started at slow_cold, from leakage alone, so the device stays for the dead state that
   leakage does not leave. This took the move from 22.8 to 20.2 ps and the insertion from
   466 to 436 ps at slow (commit 581f102), partly because the comparator's tail now
   carries 25 ua reference devices at slow instead of about 17. The clock receiver's
   supply alone then still moved the slicer clock 15.6 ps, 10.5 ps of it in the
   comparator, and the lane's supply alone 6.7 ps.

Wider mirror load
   A 14 um PMOS mirror in the comparator, for more headroom above the input devices,
   slowed the comparator by 35 ps and raised the move to 27.0 ps.

Wider comparator inputs
   8 um input devices lift the tail from 0.13 to 0.16 V on average, and cut the
   comparator's delay from 68 to 38 ps. The tail device is still in triode. Each lane
   then loads each spine line with 38 fF instead of 23 fF (6.3 and 3.2 fC for a 0.25 V step, measured for
   the second attempt), so the other lanes' loads in rx_clock went up to match. The
   spine load resistors went from 150 to 100 ohm with 1.5 times the spine current,
   which the 16 lanes share. With both, the move is 12.1 ps at slow and 18.3 ps at
   slow_cold (commit acda8a8), under the 20 ps budget.

Remaining supply move
   What remains appears at the slicer clock driver, which rises about 10 ps earlier at
   the top of the noise than at its bottom while the comparator's output crosses mid
   rail about 8 ps later. The comparator's low output level follows its tail, which
   stays near ground, so the driver's PMOS most likely sees the whole supply move. At
   slow_cold the driver takes 147 ps and the margin to 20 ps is 1.7 ps.

Insertion still over budget
   The path is 420 ps at slow and 439 ps at slow_cold against 150 ps. At slow the
   follower takes 24 ps, the three gain stages 122 ps, the spine driver 84 ps, the
   spine 11 ps, the comparator 39 ps and the slicer clock driver 139 ps. With the heavier
   spine load, the 100 ohm spine and 1.5 times its current left the spine driver at
   84 ps. The driver's 139 to 147 ps is the largest part of the gap, as the
   second attempt found. Dropping one of the three gain stages, about 40 ps at slow,
   was not tried in this attempt.

The kept design at every corner it ran (commit acda8a8), with 60 mVpp on the receiver
supplies at slow and slow_cold and none at the other corners:

=================  =======  =====  =========  =====  ============  ==================  ==================
Figure             typical  slow   slow_cold  fast   fast_hot_low  slow_passives_fast  fast_passives_slow
=================  =======  =====  =========  =====  ============  ==================  ==================
Insertion (ps)     382.5    420.0  439.1      352.0  339.1         342.4               421.9
Move (ps)          1.3      12.1   18.3       1.4    1.5           7.6                 1.4
Duty, least (%)    50.1     54.7   53.3       46.8   50.3          62.7                44.9
Duty, most (%)     54.7     65.3   61.8       51.5   56.7          72.5                49.5
A/B skew (ps)      0.7      -9.5   -5.5       -0.1   -1.3          -17.2               0.1
Start-up (cycles)  1        2      2          1      1             4                   1
vref (mV)          140.7    133.6  149.1      145.8  131.7         127.9               150.1
Share (mW)         2.41     2.12   1.79       2.67   2.77          2.38                2.29
=================  =======  =====  =========  =====  ============  ==================  ==================

The delay moves 19 ps between slow and slow_cold, against 50 ps before, because the
constant-gm bias gives more current hot than cold. For the same reason the path is
422 ps at fast_passives_slow, where cold devices meet high-value resistors, against
338 ps in an earlier state of the second attempt (``clk_rx`` before commit 42249a6). At
slow_passives_fast the slicer clocks are high for up to 72.5 % of the period, the clock
starts in 4 cycles, and the delay has not settled over cycles 25 to 40 (7.6 ps without
supply noise), where that earlier state gave 64.3 %, 2 cycles and 3.9 ps. This is not
mended yet.

At slow without supply noise the path is 420.5 ps. At typical it is 382.5 ps against
366.3 ps for the second attempt as committed (commit 875792c), and
the clock path's share of a lane's power is 2.41 mW against 2.08 mW and the 0.8 mW
budget. The lane's own part rose from 1.68 to 1.96 mW and the shared part from 6.51 to
7.16 mW.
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
   (``clk_delay`` at typical before commit f2925e9), because the gate pairs behind the
   weak buffers gave slow, uneven edges. Each level now has a gate pair and an
   inverter, and the first level reads the line nodes directly.

Tree load on the line nodes
   Without tap buffers a line node carries its first-level gate and, while selected,
   that gate's output node. Which half of the nodes is loaded follows the lowest
   tree bit, so the coarse steps alternated between 84 and 105 ps at slow (``clk_delay``
   at slow before commit f2925e9). With first-level gates of 0.15 and 0.3 um, a
   small first-level inverter and line inverters 1.5 times as wide, the steps are 72
   to 94 ps, and the carries stay under 27 ps (``clk_delay`` at slow on commit a13375c).

Slow select flops
   With the slaves clocked through two inverters from sel and strong output
   inverters on the tree selects, the flops took 400 to 550 ps from sel to their
   outputs at slow. In the sweep, tap 8 read 82 ps short, because the select had
   not yet moved under the edge that was read (``clk_delay``
   at slow before commit f2925e9). The slaves are now clocked by sel directly and
   the select drivers are sized to their levels.

Edges in flight during a switch
   A switch of the lowest tree level also moves the load on half of the line nodes
   under the edges already in the line, so the first edges after such a switch came
   up to 10 ps early, and the sweep read steps of 12 and 30 ps around them (slot of
   2.5 ns, ``clk_delay`` at slow before commit f2925e9). The bench now reads each tap
   from the first clock edge that enters the line after the switch, with a slot of
   4.5 ns. The lane holds its tap, so only the bench meets this.

Select change lands one edge apart
   At slow the selects move 156 ps (fine bits) to 276 ps (coarse bits) after the
   rising edge of sel, which with the tree's own delay puts a first-level switch more
   than half a period after the edge at its inputs. The fine change then reaches the
   output one edge before the coarse change, so tap 11 to 12 shortens every low
   pulse by about three fine steps and tap 32 back to 31 shortens a high pulse by
   about 120 ps (``clk_delay_select`` bench at slow on commit
   7d5af86). It is not mended. The switch of every level must
   land within half a period of the edge at its inputs at slow, which needs the
   flop clock from a point ahead of the tree output or a clock-to-output delay under
   about 100 ps at slow.

Pulse count of the wrap
   The select bench first required about two pulses a period on every line. The
   change from tap 63 to tap 0 stretches one pulse to about 1.2 ns and the return
   stretches one to 0.8 ns, because the delay moves by 1.31 ns at slow, so the wrap
   line carried 162 pulses where the others carried 202, and the bench printed no
   figures (``clk_delay_select`` at slow before commit a13375c). Each line must now carry at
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
   The tables give the figures at the four locked corners, from the ``clk_delay`` and
   ``clk_delay_select`` benches on commit a13375c.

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

Static select in the transmit clock lane
   The sweep bench steps the select as a counter. Tied to a static code in the
   transmit clock lane, as in the lane, the line gave the bench's delay at taps 1, 4
   and 8 but not at taps 16 and 32 (``tx_skew`` at slow with the select tied to
   each code, on commit 18f190f: the clock at tap 16 sat 259 ps from where the bench's
   taps put it). The flop of Gray bit 3 never loaded. Its master node
   stayed at 0.2 V at slow and 0.55 V at typical against 1.14 V on its pass-gate XOR
   output (the same deck at slow with the flop's nodes saved), because the XOR's pass
   devices and the master's own pass gates could not overwrite the keeper that the
   operating point had set. The lane trained on tap 16 at slow from the bench's taps and
   sampled 221 ps from the eye centre, with 62 of 127 symbols wrong (lane
   bench at slow on commit d4e7b02). The line is left out of the lane until the select path
   writes its flops from any starting state, and the sixteen-tap line stays.

Lane integration, third pass
----------------------------

Neighbours launched with the victim
   The lane bench started the neighbours' sources three words after the victim's first
   word, so their edges sat 284 ps away from the victim's modulo a unit interval. They
   now switch with the victim's first serializer edge, as the sixteen lanes of a slice
   do, and the model times them the same way. With the slicer and clock path changes
   of the same runs the smallest inner eye at typical went from 31.1 to 58.5 mV and
   the model's error from 16.0 to 3.8 % (lane bench at typical on commit
   16c5ed8), because the far-end crosstalk, which follows the
   aggressors' edges, now falls on the victim's own transitions.

Operating point after the clock bias change
   With the beta-multiplier bias in the clock path and the node shunt on every node,
   the lane's operating point failed at fast and at typical, stalling at the transmit
   clock pad's ESD diode (lane benches at fast on commit 16c5ed8 and at typical on
   commit cca949d). A gmin of 1e-10 S with the shunt converged at typical (lane deck at
   typical before commit d4e7b02), so the
   lane tries the shunt alone, then the shunt with that gmin, then neither, and prints
   which attempt ran as ``operating_point_attempt``.

Expected tap in the logic bench at slow
   Training at slow stopped on the logic bench's own check of the tap (lane
   bench at slow on commit 16c5ed8). The search kept tap 5, the centre of taps 4 to 6, the
   earliest run of three taps that every lane read without error. The check's
   reference asked for two DAC steps of margin at every tap of the run, found only
   taps 5 and 6 there, and expected tap 11 a unit interval later. The reference now
   follows the search's rule, and a second check asks that the chosen tap itself
   holds two steps of margin in every lane, which tap 5 does.

Lowest slicer at slow after the split tail
   With the input and threshold pairs on separate tail halves, the lane at slow lost one
   symbol of 127 where it had lost eight, again at slicer a0: a level-0 symbol read as 1,
   its decisions fitting a threshold 38 mV below the one placed, with an eye of 50.0 mV
   (lane bench at slow on commit afc8920). The threshold at a large code still
   moves about 0.2 mV for each mV of the input's common mode, and the lane's CTLE output
   sits about 30 mV above the 0.275 V at which the DAC bench reads the step. Reading the
   DAC at the CTLE's own output common mode, or holding the threshold gates at it, is the
   next step.

Cost of the transmit and reference decks
----------------------------------------

Skew read a word after the settled pads
   ``tx_skew`` ran for 16 ns to read the third rising data edge after 10 ns. With the
   data inputs static the pads settle within two nanoseconds of the reset release at
   2.2 ns. In one typical run the skew read at every rising edge from 4.1 ns to 14.1 ns
   alternated between two values 0.23 ps apart, and edges 2 ns apart agreed within
   0.004 ps (``tx_skew`` at typical on commit 8b41f68). The deck now reads the third
   edge after 6 ns, one word earlier and through the same muxes, stops at 10 ns and
   saves only the three pad vectors. A step limit of 20 ps in place of 10 ps moved the
   skew by 0.46 ps at slow (``tx_skew`` at slow on a variant of commit e4932c4), so the
   limit stays.

Last serializer sample beyond the run
   The last of the 32 samples in ``tx_serializer`` falls at 22.19 ns at typical and
   22.35 ns at slow, after the end of the 22 ns run, and ngspice read it from the last
   point with only a warning. The last two expected bits are both ones, so a wrong last
   bit could not have been seen. The run now lasts 23 ns and stops with an error when a
   sample lies beyond its end, and the corrected reading finds no error at any of the
   four corners. A step limit of 20 ps moved ``serializer_first_edge_ns`` by 2.9 ps and
   the latency by 2.1 ps at typical (``tx_serializer`` at typical on a variant of commit
   e4932c4), so the 10 ps limit stays, and the deck saves only the two vectors that it
   reads. The longer run costs about 7 % more, 40.6 against 37.8 CPU seconds at typical in
   back-to-back runs at typical on commits e4932c4 and 8b41f68.

Reference deck steps
   ``vref_cal`` stepped at most 10 ps through its 900 ns, about 100 800 points, and wrote
   six vectors to a text file that nothing read. With a 200 ps limit the simulator still
   places about 28 points in each clock period at the edges, 25 200 in all, and a 500 ps
   limit gave the same figures, so the clock edges now set the step. The file is no
   longer written and only three vectors are saved. The run keeps its 900 ns, because
   after cal falls the series switch discharges the gate at 590 ns at typical, 632 ns at
   slow_cold and 649 ns at slow, and the move of vref that this causes belongs to
   ``vref_disturbance_mv`` (0.40 mV at typical, 0.50 mV at slow_cold).

Figures and CPU seconds
   The tables give each printed figure and the deck's CPU seconds before and after, one
   run each with one thread, before on commit 8b41f68 and after on commit e4932c4. CPU
   seconds on this shared machine vary by up to a third with its load, so the decks of
   both commits were also run back to back at typical. There
   ``tx_skew`` took 37.4 against 58.4 s and ``vref_cal`` 19.0 against 64.1 s.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Figure
        - typical before
        - typical after
        - slow before
        - slow after
      * - ``tx_skew``
        - ``tx_clock_skew_ps``
        - -39.19
        - -39.186
        - 157.43
        - 157.433
      * - ``tx_skew``
        - CPU seconds
        - 83.6
        - 53.1
        - 88.6
        - 44.2
      * - ``tx_serializer``
        - ``serializer_errors``
        - 0
        - 0
        - 0
        - 0
      * - ``tx_serializer``
        - ``serializer_latency_ps``
        - 3567.45
        - 3567.45
        - 3598.6
        - 3598.6
      * - ``tx_serializer``
        - ``serializer_first_edge_ns``
        - 6.43571
        - 6.43571
        - 6.60282
        - 6.60282
      * - ``tx_serializer``
        - CPU seconds
        - 54.9
        - 55.2
        - 63.2
        - 49.5
      * - ``vref_cal``
        - ``vref_mv``
        - 147.799
        - 147.799
        - 147.595
        - 147.595
      * - ``vref_cal``
        - ``vref_offset_mv``
        - -0.0270946
        - -0.0273358
        - -0.0435013
        - -0.0438355
      * - ``vref_cal``
        - ``vref_ripple_mv``
        - 0.00985898
        - 0.00984686
        - 0.0143571
        - 0.0143139
      * - ``vref_cal``
        - ``vref_settle_ns``
        - 24.5235
        - 24.528
        - 29.6037
        - 29.5949
      * - ``vref_cal``
        - ``vref_disturbance_mv``
        - 0.678942
        - 0.679701
        - 0.646757
        - 0.646812
      * - ``vref_cal``
        - ``cal_gate_error_mv``
        - -0.0818898
        - -0.0821423
        - -0.371717
        - -0.372089
      * - ``vref_cal``
        - CPU seconds
        - 101.1
        - 24.3
        - 115.3
        - 21.9

   .. list-table::
      :header-rows: 1

      * - Deck
        - Figure
        - slow_cold before
        - slow_cold after
        - fast before
        - fast after
      * - ``tx_skew``
        - ``tx_clock_skew_ps``
        - 7.03
        - 7.024
        - -181.7
        - -181.699
      * - ``tx_skew``
        - CPU seconds
        - 77.7
        - 49.9
        - 77.5
        - 49.4
      * - ``tx_serializer``
        - ``serializer_errors``
        - 0
        - 0
        - 0
        - 0
      * - ``tx_serializer``
        - ``serializer_latency_ps``
        - 3574.28
        - 3574.28
        - 3541.1
        - 3541.1
      * - ``tx_serializer``
        - ``serializer_first_edge_ns``
        - 6.46097
        - 6.46097
        - 6.32182
        - 6.32182
      * - ``tx_serializer``
        - CPU seconds
        - 50.8
        - 48.6
        - 46.6
        - 44.0
      * - ``vref_cal``
        - ``vref_mv``
        - 161.597
        - 161.597
        - 147.332
        - 147.332
      * - ``vref_cal``
        - ``vref_offset_mv``
        - -0.0428644
        - -0.0431608
        - -0.015932
        - -0.0161336
      * - ``vref_cal``
        - ``vref_ripple_mv``
        - 0.014289
        - 0.0142716
        - 0.00648824
        - 0.00652085
      * - ``vref_cal``
        - ``vref_settle_ns``
        - 29.515
        - 29.504
        - 20.1434
        - 20.1303
      * - ``vref_cal``
        - ``vref_disturbance_mv``
        - 0.719876
        - 0.720894
        - 0.698443
        - 0.704967
      * - ``vref_cal``
        - ``cal_gate_error_mv``
        - -0.156063
        - -0.156607
        - 0.00245945
        - 0.00208404
      * - ``vref_cal``
        - CPU seconds
        - 85.6
        - 26.8
        - 66.2
        - 19.4

Slicer benches
--------------

Broken threshold ladder in the timing bench
   On a copy with a ladder leg of bit 6 at the length of an R leg, the timing bench
   stopped with its code 0 search at the edge of its +-8 mV window, so the blocks bench
   never reached the DAC bench that catches the fault. The code 0 threshold of that
   ladder sits at -8.6 mV at typical. Each search of the timing bench now repeats from
   its window's edge over a wider window on the same lattice of test levels. The code 0
   search goes to +-32 mV with two more steps, the outer-code search to -600 to 600 mV,
   and the aperture search to an early side of -900 ps. The 5 mV levels that set the
   decision before the 1 mV tests move with a code 0 threshold found beyond 4 mV, since
   at -8.6 mV both of them gave a high decision and the bench printed no decision time.
   On the patched copy of commit 486006e at typical the timing bench finishes and the
   DAC bench prints ``dac_monotonic = 0`` with a 82.9 mV step at code -64. The whole
   blocks bench on that copy at typical finishes with the same figures. A search that
   still ends at its widest window's edge stops the bench with exit status 1.

Cost of the slicer benches
   Every search now starts from a narrower window that lies on the lattice of the
   window it had before. A threshold inside the narrow window is therefore found at the
   same level, and a search that ends in an edge cell is repeated over the old window.
   The code 0 search runs the last five steps of the old eight, the outer-code search
   starts in -150 to -75 mV and the aperture search in -150 to 0 ps, which are quarters
   of the old windows. The DAC bench reads the end codes in their half of the full
   window, and a code next to one already found in a 1.25 mV window a step away from it.
   The trim rounds reuse the count of a code met before, since every round finds its own
   operating point by gmin stepping, and a round stops after nine decisions once nine
   are high or eight are low. The residual offset search starts over +-5 mV.

   The last transient of the timing bench, which gives the decision time, the clock to
   output time, the power and the kickback, runs with a 4 ps step limit in place of
   2 ps. Over the four corners that moved the time figures by 0.2 ps, the power by
   0.2 % and the kickback by 0.013 mV at most, and every other figure of the timing and
   DAC benches is the same to the last digit. The runs are
   hand runs of each deck on commit 8b41f68 against commit d968fb0 for the DAC bench,
   486006e for the timing bench and 1b3a578 for the trim bench. The table gives the
   transients and the CPU seconds of one run, of three samples for the trim bench. The
   machine was shared, and its load moved the seconds of equal runs by up to a fifth.

   =============  ==========  ====================  ====================  ==========
   Bench          Corner      Transients before     Transients after      CPU s
   =============  ==========  ====================  ====================  ==========
   slicer_timing  typical     37 (31819 points)     28 (21889 points)     115 to 54
   slicer_timing  slow        37 (31817 points)     28 (21887 points)     120 to 56
   slicer_timing  slow_cold   37                    28                    98 to 57
   slicer_timing  fast        37                    28                    83 to 54
   slicer_dac     typical     210 (33600 points)    132 (21120 points)    108 to 53
   slicer_dac     slow        210                   132                   100 to 43
   slicer_dac     slow_cold   210                   164                   66 to 53
   slicer_dac     fast        210                   132                   64 to 39
   slicer_trim    typical     94 in 3 samples       69 in 3 samples       156 to 61
   =============  ==========  ====================  ====================  ==========

   ==========================  ==========  ==========  ==========  ==========
   Figure                      Typical     After       Slow        After
   ==========================  ==========  ==========  ==========  ==========
   slicer_aperture_ps          76.6506     76.6506     96.2281     96.2281
   slicer_aperture_outer_ps    90.6444     90.6444     107.952     107.952
   slicer_hysteresis_mv        -0.125      -0.125      -0.125      -0.125
   slicer_memory_mv            0.125       0.125       0.125       0.125
   slicer_memory_pins_mv       0.00258134  0.00258134  0.113129    0.113129
   slicer_decision_ps          271.935     271.828     382.736     382.611
   slicer_clk_q_ps             254.984     255.063     359.144     359.180
   slicer_power_uw             388.291     388.922     347.648     348.129
   slicer_kickback_mv          0.387847    0.387803    0.217464    0.216774
   slicer_kickback_cm_mv       1.92560     1.92239     5.21487     5.21265
   dac_range_mv                369.745     369.745     361.285     361.285
   dac_step_mv                 3.22366     3.22366     3.07229     3.07229
   dac_offset_mv               0.0664206   0.0664206   0.674331    0.674331
   dac_monotonic               1           1           1           1
   dac_lsb_mv                  2.91116     2.91116     2.83792     2.83792
   dac_zero_code               -0.0228158  -0.0228158  -0.237614   -0.237614
   ==========================  ==========  ==========  ==========  ==========

   The trim bench at typical with three samples at the default seed gave trim codes
   -3, -2 and 2 in 12, 11 and 11 rounds, untrimmed offsets of 9.72656, 7.30469 and
   -8.08594 mV and residual offsets of 0.722656, 0.683594 and 2.32422 mV, both before
   and after (``slicer_trim`` at typical on commits 8b41f68 and 1b3a578).

Clock bench cost
----------------

The ``clk_delay`` and ``clk_rx`` decks were run by hand, one thread each, before the
changes below on commit 8b41f68 and after them on commit 7b26442 (``clk_delay``) and
commit 8dae08d (``clk_rx``). CPU seconds are those of
the whole run and move by up to 40 % with the load on the shared machine. The typical ``before`` runs were made under
a heavier load than the rest. Run back to back at typical, the old ``clk_rx`` took 129
CPU s and the new one 97.

Launch delay bench
   The sixteen taps ran as sixteen copies of the block in one 5.8 ns transient. The
   copies share nothing but ideal sources, so the deck now holds one copy with the same
   50 ohm source, buffer, mux loads and wire, sets the select through four DC sources,
   and runs one transient for each tap. A run ends 0.3 ns after the previous tap's
   second falling edge (the first at 4 ns, the tap 8 run at 5 ns for its power
   window), which leaves more than twice the largest step of any corner. A run whose
   output has not fallen again by its end is repeated over the whole 5.8 ns. The deck
   looks at the lowest output after the rise rather than letting the fall's measure
   fail, because a failed measure fails the deck. With the ends forced early every tap
   was repeated and the figures held (``clk_delay`` at typical on a variant of commit
   7b26442). The figures are
   printed only when every tap has its edges. The step limit stays at 20 ps. The run
   now takes 14 to 32 % of the old one's CPU seconds, corner by corner.

Receiver clock bench
   The 45 ns transient is used to its end (vref and the pads are averaged over 35 to
   45 ns), and the 4,337 equations spend most of their time in device evaluation, 117
   of 135 s of the transient at typical (a KLU variant of commit 8b41f68). The deck now
   uses KLU instead of Sparse, which gave the same figures to the last printed digit at
   typical, saves only the nine vectors that the figures read, and limits the step to 15
   ps instead of 10 ps. At typical that cut the transient from 5,150 time points and
   18,654 Newton iterations to 3,905 and 14,945 (commit 8dae08d). A 20 ps limit cut
   another 11 % of the iterations but moved the pad common mode by 0.21 mV and the duty by
   up to 0.22 % at slow (a variant of commit 8dae08d, with and without the supply noise),
   two to five times the move at 15 ps, so it was not taken. The operating point (1,330
   iterations of gmin stepping) is unchanged. By its iterations the run is about a fifth
   cheaper, and by CPU seconds a quarter at typical, short of the half that was aimed at.
   The single runs' CPU seconds at the other corners (57 to 90 % of the old runs') are too
   scattered by the machine's load to say more.

The two tables give each deck's figures before and after at typical and slow.

====================  ==============  =============  ===========  ==========
Figure                typical before  typical after  slow before  slow after
====================  ==============  =============  ===========  ==========
``dly_tap0_ps``       629.217         629.218        912.884      912.884
``dly_range_ps``      946.656         946.647        1315.86      1315.85
``dly_step_ps``       64.13           64.134         98.161       98.163
``dly_step_min_ps``   62.353          62.347         82.502       82.502
``dly_duty_min_pct``  49.8206         49.82          48.5466      48.5465
``dly_duty_max_pct``  50.4922         50.4916        51.3586      51.3591
``dly_power_uw``      720.662         720.659        645.245      645.245
CPU s                 173             33             253          35
====================  ==============  =============  ===========  ==========

===========================  ==============  =============  ===========  ==========
Figure                       typical before  typical after  slow before  slow after
===========================  ==============  =============  ===========  ==========
``clock_vref_mv``            140.67          140.611        133.609      133.537
``clock_pad_cm_mv``          145.568         145.504        137.971      137.889
``clock_insertion_ps``       382.481         382.361        420.249      420.213
``clock_ab_skew_ps``         0.67125         0.4525         -9.65813     -9.685
``clock_jitter_pp_ps``       1.35            1.37           2.86         2.88
``clock_duty_min_pct``       50.07           50.003         55.385       55.389
``clock_duty_max_pct``       54.722          54.742         63.682       63.642
``demux_clock_offset_a_ps``  -25.6837        -25.7456       -20.7338     -20.6944
``demux_clock_offset_b_ps``  -60.9319        -60.905        -57.3581     -57.37
``clock_startup_cycles``     1               1              2            2
``clock_power_mw``           7.16051         7.1606         6.55274      6.55282
``clock_lane_power_mw``      1.9629          1.96306        1.71598      1.71605
``clock_share_mw``           2.41044         2.4106         2.12552      2.1256
CPU s                        190             97             163          92
===========================  ==============  =============  ===========  ==========

At slow with 60 mVpp on the receiver supplies, ``clock_jitter_pp_ps`` was 12.04 before
and 12.02 after. There and at slow_cold and fast every
other ``clk_rx`` figure moved by at most 0.18 ps, 0.14 mV or 0.08 % of duty, and the
powers by less than 0.01 %. The ``clk_delay``
figures at slow_cold and fast moved by up to 1.4 ps (``dly_step_ps`` at fast, 50.77
before and 49.37 after), and single taps by up to 2.7 ps, because the old and new runs
do not take the same time steps where the 20 ps limit does not set them. At typical
and slow both runs step at the limit and agree within 0.01 ps.

Step limit of the launch delay bench
   The 20 ps step limit itself is too coarse for the delay figures. At fast the new
   deck with a 5 ps limit (a variant of commit 7b26442 at fast) gave delays 3.7 ps shorter
   at tap 0 and 29.5 ps shorter at tap 15, a range of 669.7 ps against 695.4 ps and a
   largest step of 48.2 ps against 49.4 ps. The error grows along the line, so the range
   and the tap table that the lane reads are both long by up to 4 %. A 5 ps limit costs
   about 1.6 times the 20 ps run of the new deck, still well under the old deck's cost,
   and is the next change to make, with the figures it moves recorded.

Sign-off run time
-----------------

Where the time went
   The sign-off run of commit 8b41f68 in a fresh clone took 4285 s on 8 cores, with
   every core busy for most of it. The six lane benches (about 2,500 CPU s each, of
   which 860 s are their own block runs), four blocks benches (1,060 CPU s each), the
   80 slicer trim samples (about 50 CPU s each) and the logic bench filled the spec
   group, and the planted faults reran the blocks bench at each corner of their rows.

What was cut
   The block decks now take 440 CPU s a blocks bench at typical against 1,094 (blocks
   bench at typical on commit ccbfe9a, and 420 s at slow), after the changes
   in the three sections above. Every block and model figure of those two runs is
   within 0.3 % of the sign-off run's, the largest moves being 0.22 ps of the clock
   phases' skew and 0.5 ps of the model's sampling offset. The DAC rows come from a
   deck bench of the DAC deck alone, so the ladder fault reruns that deck at four
   corners instead of the whole blocks bench. The logic bench builds the model's four
   tables side by side and runs six of its cases at once.

Step limit kept in the launch delay bench
   The launch delay bench keeps its 20 ps step limit, although a 5 ps limit reads the
   taps up to 4 % shorter at fast. The lane transient runs the same line with the same
   limit, so the tap table that training reads matches the lane it trains. Both would
   have to move together.

Crossed corners, every block
----------------------------

The blocks bench ran once at each crossed corner (fast_hot_low, slow_passives_fast and
fast_passives_slow) on commit 18385e8. Beside the budgets that the locked corners already miss
(the launch delay's step, the clock path's insertion delay and power share), three
figures fail only there. The CTLE's DC gain is 1.129 and its peaking 4.87 dB at
fast_hot_low, and its DC gain is 1.538 at fast_passives_slow. At slow_passives_fast the
clock path needs 4 cycles to start, the row's limit, and the slicer clocks are high for
up to 72.4 % of the period. Every other block holds its figures at all three: the
slicers decide 1 mV within 379 ps with at most 0.31 mV of memory, the DAC is monotonic
with steps of at most 3.23 mV, the serializer and demultiplexers make no error, the
return loss is at least 21.9 dB, and the model's eye over +/-40 ps is at least 51.1 mV.
None of these is mended yet, and no lane has run at a crossed corner.

CTLE floorplan
--------------

The CTLE is placed in a block of about 120 by 80 um, with the line entering from the pad
at the left and the outputs leaving at the right edge towards the slicers. Every PMOS
sits in one n-well on vdd, so the pairs and their tails share it without well spacing.
The wire loads in ``circuits/ctle.sp`` are taken from the routes of this plan before the
block is drawn, and the extracted netlist replaces them once it is.

===================  ==============================================  ==================
Region               Devices                                         Place (x, y in um)
===================  ==============================================  ==================
Calibration          xseries, xshunt, xrshunt, xinvpc, xinvnc,       0 to 15, 0 to 80
                     xcslow
First pair           xpinn and xpinp interdigitated, common          20 to 45, 15 to 28
                     centroid
First tails          xptn, xptp side by side above the pair          20 to 45, 30 to 45
First loads          xrln, xrlp, xrcmp, xrcmn, xncm below the pair    20 to 45, 0 to 13
Degeneration         xrs, xrparn, xrparp, xtgn, xtgp, xs0, xh0n,     45 to 50, 15 to 45
                     xh0p beside the pair
MIM column           xcs, xc0n, xc0p stacked                         50 to 72, 10 to 70
Second stage         xp2n, xp2p below xpt2n, xpt2p, with xrs2,       75 to 120, 15 to 45
                     xcs2 at the right
Second loads         xrl2n, xrl2p, output sinks xnsinkn, xnsinkp     75 to 120, 0 to 13
Bias                 constant-gm core, start-up, xnmir1, xpref1,     15 to 120, 47 to 80
                     xnmir2, xpref2, xpsubd, xpinj, xpsnk, xnsnk
===================  ==============================================  ==================

The loads are estimated at 0.12 fF/um for a Metal2 or Metal3 route with neighbours and
0.08 fF/um for a Metal1 strip over a finger. A MIM's Metal5 bottom plate adds about 5 fF
to its minus node (7 aF/um2 and 28 aF/um of fringe from the kit's extraction rules), and
its top plate little. The kit's rppd model carries its own body capacitance and the MOS
models their junctions, so neither is counted again.

===================  ========  =========================================================
Node                 Load      Source of the estimate
===================  ========  =========================================================
gate                 4 fF      25 um from the series switch and the gate strap
srcn                 26 fF     12 fF of tail drain strips over 30 fingers of 10 um, 3 fF of
                               pair source strips, 30 um to the degeneration and the MIMs
srcp                 30 fF     as srcn, with the bottom plate of xcs
midn, midp           13 fF     4 fF of drain strips and bus, 45 um of crossed route to the
                               second pair's gates
src2n                20 fF     14 fF of tail drain strips over 34 fingers, pair sources,
                               route to xrs2
src2p                22 fF     as src2n, with the bottom plate of xcs2
outn, outp           8 fF      drain strips, load route and 15 um to the block edge, the
                               coupling between the two outputs counted twice
step0n, step0p       5 fF      bottom plate of xc0n or xc0p and the route to xs0
parn, parp           2 fF      xrparn or xrparp to the transmission gate
tail1bias, tailbias  6 fF      gate straps of one stage's tails and 30 um to its diode
sinkbias             7 fF      60 um from the bias block to the output sinks
bias, cmsense        5, 2 fF   short routes in the bias block
===================  ========  =========================================================

The slicer inputs and the wire from the block edge to them stay in the benches' 85 fF
on each output. With these loads the sizes of commit 3299550 gave 5.25 dB of peaking at
a peak of 0.805 GHz at slow and 5.38 dB at 0.833 GHz at slow_cold (``ctle_ac`` on commit
418092d), against 5.34 dB with 5 fF on every node.

CTLE sized for its floorplan
----------------------------

Peaking margin at slow
   With the floorplan's loads the CTLE kept 0.25 dB of peaking margin at slow and peaked
   at 0.805 GHz, at the window's lower edge. The peak frequency moves by a factor of about
   1.5 from slow to fast, which is the spread of rppd and cap_cmim together, so the window of 0.8
   to 1.25 GHz leaves only a few percent and the peak must sit near 1 GHz at typical. The
   first stage's degeneration rose to 780 ohm with 0.52 pF, which raises gm Rs and keeps
   the zero in place. The second stage's load fell to 640 ohm, which lifts the output pole
   that sets most of the peak frequency, and its degeneration became 130 ohm with 0.26 pF.
   The second pair grew to 40 um and its tails to 340 um, which recovers the DC gain.

Feedback that starved every pair
   The common-mode feedback fed current into the one tail diode of all four tails, so at
   fast_hot_low both pairs lost current. The first stage now has its own tail diode
   (xpref1, xnmir1), and the feedback reaches only it. The second pair then kept its
   current and its output rose to 405 mV at fast_hot_low, with -38 mV of margin in the
   second pair. The current that the feedback senses now also drives NMOS sinks on the
   two outputs (xnsinkn, xnsinkp), which take the rise off the loads without taking it
   from the pair. At slow_passives_fast the second stage's tails then kept only 23 mV,
   because the second pair's source rides on the first stage's common mode. The wider
   second pair lowers its source-gate voltage and gives them 51 mV.

DC gain at fast_hot_low
   The DC gain at fast_hot_low is 1.10, below the budget's 1.2. The feedback cuts the
   first stage's current by about 12 % there, which costs about 4 % of gain. The rest is
   the pairs' own gm R, which the constant-gm core does not hold: the first pair's gm at
   fast_hot_low, scaled to the current it would carry without the feedback, is about a
   quarter below its gm at fast, with the resistors at the same corner. A core of 0.13 um
   devices like the pairs widened the spread of the gain over the corners and was not
   kept. A larger gain at hot, with the same gain at ff and -40 C, needs a bias whose gm R
   rises with temperature. Not fixed.

The ``ctle_ac`` and ``return_loss`` decks on commit e618737 give, at the locked and the
crossed corners:

==================  =======  =====  =========  =====  ============  ==================  ==================
Figure              typical  slow   slow_cold  fast   fast_hot_low  slow_passives_fast  fast_passives_slow
==================  =======  =====  =========  =====  ============  ==================  ==================
DC gain             1.321    1.238  1.302      1.383  1.095         1.172               1.461
Peaking (dB)        5.79     5.59   5.75       5.61   5.05          5.26                6.19
Peak (GHz)          1.002    0.824  0.853      1.204  1.086         1.098               0.903
Output cm (mV)      283      287    209        287    294           300                 276
Margin (mV)         189.4    94.4   116.2      188.3  58.2          50.9                180.9
Level ratio         0.965    0.957  0.948      0.967  0.953         0.966               0.957
Power (mW)          2.32     2.09   1.43       2.71   2.77          2.67                2.13
Delay (ps)          77       95     99         64     76            76                  81
Return loss (dB)    25.8     21.3   22.0       25.7   26.1          26.2                21.9
Input cap (fF)      93.4     90.4   93.0       95.0   89.4          86.8                100.3
==================  =======  =====  =========  =====  ============  ==================  ==================

At fast_passives_slow the CTLE's input, with the series switch and the 4 fF of gate
route, is 0.3 fF above the budget's 100 fF.

At slow the blocks bench on commit e618737 gives a model window eye of 42.5 mV (the row's
limit is 35 mV) and a CTLE fit error of 1.44 dB, since the two stages' response is
fitted with one zero and two poles. A linear eye estimate from the channel's and the
CTLE's .ac data, with both neighbours, gives 48.1 mV against 52.8 mV for the sizes of
commit 3299550 under the same loads. Across the candidates the estimate fell as the
peaking at slow rose, from 54.4 mV at 5.11 dB to 48.8 mV at 5.55 dB and 41.9 mV at
5.85 dB, and it fell by as much with the neighbours left out. At slow, peaking beyond
what the row asks for therefore costs eye.

Lane training with a marginal first window
   The lane bench at slow on commit e618737 stopped in training. The logic trained to tap
   11, while the logic bench's reference took tap 5 and failed the check
   ``good_tap_reference``. On the model's table the middle slicers of every lane read the
   pattern's MSB at taps 4 to 6 with 2.0, 14.9 and 16.1 mV of margin in the worst lane,
   and at taps 10 to 12 with 9.2, 15.6 and 13.5 mV. The reference counts any margin
   above 1 uV, so tap 4 opens its first run, and the search passes over a tap with less
   than a DAC step (2.84 mV) of margin. Tap 11 lies 589 ps after tap 5 on the 98 ps
   steps, a little over one unit interval. The reference and the search must agree on such a tap, which is
   the logic bench's to settle.

   The trim leaves each middle slicer's threshold within one DAC step of the calibration
   level, so a tap whose worst sample lies closer than a step may pass or fail in the
   logic. The reference now applies the search's rule twice, to the taps read with any
   margin and to those read with a DAC step of margin, and the trained tap must lie
   within one tap of either. Rerun on the table of that lane bench (commit 7b377ed), the
   good case passes with tap 11 against references of 5 and 11. The logic bench on
   commit 7b377ed gives 0 failures, 1 flagged calibration case and 0 unknown outputs,
   and on a copy with the tap-at-window-edge fault 45 failures, as before. The check that
   the chosen tap has two DAC steps of margin in every lane is unchanged.

Planted driver fault
   ``tests/faults/driver_lsb_two_units.patch`` ties the input of one idle driver unit to
   the LSB net, so the LSB weighs two units. On a patched copy of commit 6bb98ec the
   driver bench at slow gives levels of 0, 172.4, 172.4 and 346.9 mV, and the blocks
   bench gives a model window eye of -74.5 mV at slow and -86.1 mV at slow_cold, against
   42.5 mV and 48.3 mV without the patch (blocks bench on commits e618737 and 9efd841). A
   first version that moved the dummy unit onto the line left its spare net with no DC
   path, and the transmit clock skew deck then found no operating point.

Planted CTLE fault on the resized CTLE
   With the degeneration capacitor shorted on a patched copy of commit d96331a, the
   blocks bench gives 2.43 dB of peaking and a model window eye of 36.4 mV at slow, and
   2.39 dB and 42.1 mV at slow_cold. The model window eye row no longer catches this
   fault, though the peaking row does. The model's CTLE fit error is 1.44 dB with and
   without the patch, so the model's eye follows the peaking loosely on this CTLE.

Lane at slow on the resized CTLE
   The lane bench at slow on commit 6bb98ec, run with the tap and codes that training
   found (tap 11, codes -42 -4 35 / -43 -4 35) because the training check above stopped
   the bench, read 1 of 127 symbols wrong. The error is slicer b0's own decision, whose
   decisions place its threshold 34.9 mV below the one set, as slicer a0's did at slow
   before. The smallest inner eye is 53.0 mV, the sampling offset -20.4 ps and the model
   error 11.9 %, against 50.0 mV, -40.3 ps and 7.2 % with the CTLE of commit 3299550 at
   tap 5. The energy is 3.75 pJ/bit.


Slicer thresholds and the input common mode
-------------------------------------------

Outer threshold riding on the CTLE's common mode
   The lane bench at slow on commit ef19f0e lost one symbol of 127 at slicer a0 (code
   -44), symbol 25, a level-0 symbol sampled at -148.6 mV and read as 1, with an inner
   eye of 50.0 mV. Slicer a0 of that commit, replayed on the run's saved pin voltages
   and clock with its threshold gates, tails and integrating nodes saved, makes the same
   error and no other, and decides every symbol as the lane did. With the common mode
   held at its recorded mean of 304.3 mV and the differential as recorded, it makes no
   error. Slicer b0 (code -43) makes none either way.

   The integrating nodes rise from about 110 to 200 ps after the clock's mid-rail
   crossing at the pins, and the decision forms there. Over that window the recorded
   input common mode climbs from 303 to 356 mV, because the tails of the three phase a
   slicers step from about 0.6 to 1.03 V and kick the CTLE outputs through the input
   devices' gate capacitance. The threshold gates, held by their 96 fF capacitors, rise
   only from 248 to 260 mV. The input pair's tail then sits 38 mV above the threshold
   pair's, against 20 mV with the common mode held, so the input pair carries less
   current than the threshold pair. The 121 mV across the threshold gates then places
   the threshold below -135 mV, where the DAC bench, with one slicer at 0.275 V, placed
   code -44 at -124 mV. The input was -141 to -135 mV while it was integrated, on its
   way to the next symbol, and the integrating nodes parted by -6 mV where the held
   replay parted them by +9 mV. Symbol 31, at -160.5 mV, was read right with the same
   kick. Slicer b0 came close at symbol 88 (-133.9 mV): its integrating nodes first
   parted by -3.9 mV and turned only as the input fell to -149 mV, while with the
   common mode held they parted by +7 to +12 mV from the start.

   The threshold therefore moves with the gap between the input's common mode and the
   threshold gates' during the integration. Its static part is the CTLE's output
   common mode against the gates' 0.23 vdd, and its dynamic part is the phase's own
   kickback, which the input sees through the CTLE's output impedance and the gates
   through their capacitors. Neither reaches a DAC bench that drives one slicer from a
   fixed 0.275 V.

Current sources under both pairs
   Each device of the slicer's input pair and of its threshold pair now sits on its own
   PMOS current source, and a 2 kohm rppd joins the two sources of a pair. The sources
   are on in both clock phases. While ck is low the integrator's reset devices carry
   their current to vss, so the sources' drains stay put from one decision to the next.
   They copy a diode fed by a 40 kohm rppd inside each slicer, so no bias or reference
   is shared between slicers and no DAC current flows into one. The threshold gates,
   their ladders, the StrongARM and the output latch are unchanged.

   Before, each pair hung from a clock switch in triode. A pair's current, and with it
   its gain, followed its gates' common mode, so the threshold pair at 0.23 vdd and the
   input pair at the CTLE's output common mode divided the DAC voltage by a ratio that
   moved with the input. With current sources the ratio of the two pairs' gains holds
   whatever either common mode does. A bare pair on a current source would steer fully
   at about 200 mV, and the resistor between the sources keeps the DAC's full scale
   above 360 mV. One slicer alone at slow, from sources through the CTLE's output
   impedance at 0.245, 0.275 and 0.305 V, placed code -48 at -128.0, -134.4 and
   -141.6 mV before, and at -131.3, -130.6 and -130.8 mV with the current sources.

Price of the current sources
   The sources draw their current in both clock phases, so one slicer takes 451 uW at
   slow and 570 uW at typical, against 348 and 388 uW before (``slicer_power_uw``). The
   common-mode kick that a phase's three slicers leave on the CTLE outputs at the other
   phase's sampling instant is 2.0 mV at slow, and the tails no longer step at each
   edge. The decision time at slow is 417 ps, above the 400 ps of its row, which was
   pending before at 383 ps. Part of that is the bench's. Behind the CTLE the input at
   the pins is 2.6 mV above the threshold at the high test but 0.2 mV on the wrong side
   at the low one, because the CTLE's slow settling carries the earlier levels into
   both, so the figure no longer times a clean 1 mV.

Slicer benches on the CTLE
   The DAC and timing benches drive three slicers of one phase from the CTLE of their
   corner, which a 50 ohm line source feeds through the pad and the termination. The
   forwarded clock pair is held static through its terminations into the vref filter,
   as in the CTLE bench. The other two slicers hold code 0 and the lane's outer code
   on the other side of zero (-45 above zero, +44 at or below it), and the other
   phase's three slicers are 15 fF on each output beside 30 fF of routing.

   The CTLE cannot swing its outputs to the DAC's full scale, so the DAC bench's
   full-scale search (``dac_range_mv``, ``dac_step_mv``, ``dac_monotonic``,
   ``dac_offset_mv``, ``dac_lsb_mv``) adds its differential through 10 kohm rppd from
   each CTLE output to a source of its own, with the line at vref and the outer slicer
   at +44 throughout. The grid of thresholds at codes -96, -48, 0, 48 and 96 and the
   common-mode figures step the line source alone. Each threshold is the pins'
   differential at the operating point before the decision, the mean of the last high
   and the last low test, so the CTLE's compression toward full scale does not enter
   it. The common mode of the outputs is moved 30 mV either side of its own through the
   same 10 kohm resistors, all four at one source. ``dac_cm_move_mv`` is the largest
   move at codes -48 and +48 and ``dac_cm_move_96_mv`` at -96 and +96.

   The timing bench keeps its searches and level sequence, with each level in mV at
   the pins divided by the line source's gain at zero. The thresholds at the grid codes
   are searched on the second edge like the outer code's, and each aperture run times
   the pins at the midpoint of their own step, read at the operating points either side
   of it, because the CTLE compresses toward full scale. The aperture at a code other
   than 0 is searched first within 24 ps of code 0's step time. The kickback is read
   against the same run with the slicers' clock stopped, and counts the three slicers
   once since all three are simulated.

   The table gives the slicer figures of the block runs of two lane benches, at slow
   on commit ef19f0e (before) and on commit 7095073 (after), and at typical on commit
   108e61e, whose slicer and decks are those of 7095073. The memory figure now carries
   the CTLE's settling between the levels of its test, which ``slicer_memory_pins_mv``
   takes out as before.

   ==========================  ===========  ==========  ==========
   Figure                      Slow before  Slow after  Typical
   ==========================  ===========  ==========  ==========
   dac_range_mv                361.285      361.835     373.81
   dac_step_mv                 3.07229      3.07833     3.26502
   dac_offset_mv               0.674331     1.37071     -0.88702
   dac_lsb_mv                  2.83792      2.84395     2.95252
   dac_threshold_m96_mv                     -269.594    -283.921
   dac_threshold_m48_mv                     -133.487    -141.848
   dac_threshold_0_mv                       1.3476      -0.880179
   dac_threshold_p48_mv                     138.077     141.716
   dac_threshold_p96_mv                     275.312     283.805
   dac_cm_move_mv                           1.493       1.218
   dac_cm_move_96_mv                        3.9895      1.8595
   slicer_aperture_ps          96.2281      89.5631     77.9431
   slicer_aperture_outer_ps    107.952      101.703     80.0031
   slicer_aperture_m96_ps                   102.083     81.6231
   slicer_aperture_m48_ps                   103.853     79.8931
   slicer_aperture_p48_ps                   102.223     80.2331
   slicer_aperture_p96_ps                   100.393     85.0131
   slicer_memory_mv            0.125        1.0625      0.4375
   slicer_memory_pins_mv       0.113129     0.27024     0.0085308
   slicer_decision_ps          382.611      416.728     302.951
   slicer_clk_q_ps             359.18       371.376     274.791
   slicer_power_uw             348.129      450.804     569.526
   slicer_kickback_mv          0.216774     0.14546     0.18145
   slicer_kickback_cm_mv       5.21265      2.0406      3.1924
   ==========================  ===========  ==========  ==========

   The CTLE's output common mode in the DAC bench is 305.0 mV at slow, 298.5 mV at
   typical and 215.5 mV at slow_cold. Every figure of the DAC's full scale holds its
   row at these corners. At slow_cold on commit 3a30969 the DAC bench gave a range of
   346.8 mV, steps of at most 3.12 mV, 7.82 mV at code 0, and moves of 1.57 mV at codes
   -48 and +48 and 2.37 mV at -96 and +96. At fast it gave 1.11 and 1.66 mV, with the
   leak resistors described below in the slicer. The outer thresholds
   move by at most 1.49 mV at slow for 30 mV of common mode either side, where one
   slicer of the earlier design moved about 7 mV at codes -48 and +48 for 30 mV.

Cost of the slicer benches on the CTLE
   With the CTLE, the pad and three slicers in each transient the slicer decks cost
   several times what they did. Each search transient starts from an operating point
   that needs gmin stepping (about 1 s of the 4 to 7 s that a 2.45 ns run takes), and
   the two companion slicers add about a third to every step. The searches run with a
   10 ps step limit instead of 5 ps, which moved no DAC threshold at slow by more than
   0.06 mV, the grid codes' threshold searches start 8 mV either side of an estimate
   from the outer code's threshold, and their aperture searches start within 24 ps of
   code 0's. The table gives the CPU seconds of the decks in the block runs of the lane
   benches named above, each on a machine shared with other runs.

   =============  ===========  ==========  ==========
   Deck           Slow before  Slow after  Typical
   =============  ===========  ==========  ==========
   slicer_dac     56.8         265.0       281.7
   slicer_timing  76.5         706.8       648.3
   all blocks     499.0        1324.8      1271.5
   =============  ===========  ==========  ==========

   The lane bench's block runs therefore grow by about 800 CPU s at each corner. The
   timing bench's transient with the clock stopped, which only reads the pins for the
   kickback, now runs with a 10 ps step limit, after those two lane benches.

Lane at slow with current-source tails
   The lane bench at slow on commit 7095073 made no error in 127 symbols, and every
   slicer's own decisions agree with the level sent (``slicer_errors_*`` all 0, against
   1 at a0 on commit ef19f0e). The training kept tap 5 and the codes -44, -5, 35 and
   -43, -5, 34. The inner eye is 48.6 mV against 50.0, the model's eye 53.7 mV, 10.5 %
   above it against 7.2 % before, and the lane takes 3.83 pJ/bit against 3.69. The
   lane bench took 2721 CPU s against 1883, most of the difference in the slicer decks.

Replays of slicers a0 and b0
   ``make slicer-replay LANE=folder CORNER=slow`` replays slicers a0 and b0 of a lane
   bench run on its saved pin voltages and clock, at the codes of its stimulus, once
   with the common mode as recorded and once held at its recorded mean, and prints the
   wrong decisions of each. On the lane bench at slow on commit ef19f0e the slicer of
   commit 7095073 makes no wrong decision, neither as recorded nor held, at a0 or b0.
   It differs from that lane only at a0's symbol 25, the error of the old slicer. On
   its own lane bench at slow on commit 7095073 it makes none either, and decides every
   symbol as the lane did.

Lane operating point at typical
   The first lane bench at typical with the current-source tails, on commit 108e61e,
   stopped when all three operating point attempts failed, the last at the transmit
   clock pad's ESD diode. With ck high in the operating point the sources push the
   integrating nodes into nodes whose only DC path is the node shunt. With 0.5 Mohm
   rppd from each integrating node to vss the operating point of that run's deck with
   the shunt and a gmin of 1e-10 S converged by dynamic gmin stepping. The same deck
   without them failed dynamic and true gmin stepping and went on to source stepping,
   and with the slicer of commit ef19f0e it also went on to true gmin stepping.

Leak resistors on the integrating nodes
   The 0.5 Mohm rppd (commit 30d0fc8) are 1000 um long, and the kit gives an rppd
   90 aF/um2 of body capacitance, about 45 fF per resistor. The lane bench at typical on that commit stopped in
   its timing bench, with 7.6 mV between the code 0 thresholds after a high and after a
   low decision and the code 0 aperture search at the edge of its widest window. The
   DAC bench at slow_cold on it placed code -128 at +238.6 mV, since the slicer under
   test had not handed most decisions to its output latch when the bench read them,
   585 ps after the clock edge. One slicer alone at slow_cold with 5 mV at code 0 set
   q only after 708 to 758 ps with them, and at 622 to 658 ps without them, as the
   slicer of commit ef19f0e does. The resistors were taken out again (commit 3a30969),
   so the lane's operating point at typical is still open with this slicer, and no
   lane bench at typical has reached its transient with it.

Diode leaks on the integrating nodes
   A long NMOS diode (0.15 um by 4 um) from each integrating node to vss gives those
   nodes a DC path with about 5 fF of gate instead of 45 fF. The operating point of
   the typical lane deck of commit 108e61e with these diodes, the node shunt and a gmin
   of 1e-10 S converged by dynamic gmin stepping. At typical the timing bench with them
   read 0.5 mV between the code 0 thresholds after a high and after a low decision
   (0.4375 without them), its apertures at codes 0 and -45 were 82.8 and 87.5 ps
   against 77.9 and 80.0 ps, and the DAC bench moved the thresholds at code -48 by
   0.4 mV at most. No lane bench has run with them yet, and the lane bench at slow ran
   without them.


Logic, third review
-------------------

Search waiting on an unanswered read
   A host read of the transmit part that was never answered left its pending flag set,
   and SEARCH_BEGIN waited for that flag while it reloaded the search's timer every
   cycle, so training never ended (design review W7). The search now loads its timer
   once and waits for the bus in its own state, and a host read of the transmit part
   returns 0xDEAD after 32 register cycles without an answer. On a measurement time-out
   the engine holds its request low for 4 cycles, and the word-clock domain drops a
   count whose request falls before the answer, so a late answer is never taken for the
   next measurement. Without that, the word-clock domain of commit ef19f0e finished a
   MEASURE that had timed out and answered the next one with its count, 621 bit errors
   after 386 register cycles (measure_abort case of the logic bench of commit f62311e
   run with the word-clock domain of commit ef19f0e). A host read of a slicer code held the adaptation without a bound
   in the same way and is now bounded by the slicer's time-out.

Received words checked by the recurrence alone
   The bench checked ``rx_data`` only by the PRBS7 recurrence, which a stream of zeros
   satisfies, so a gearbox that drove zeros passed (design review W8). Each lane's words
   are now compared with the sequence sent, all-zero words and runs of more than 7
   equal MSBs are refused, and each word must be the pair that the symbol inputs
   carried two and three word-clock edges before the half clock's edge. The test bug
   ``tests/faults/gearbox_zero.patch`` holds the gearbox's output at zero, and
   ``make gearbox-zero-fault`` runs the logic bench on a scratch copy with it applied.
   The bench fails it in every case that trains to the end, as ELAM logic records under
   Verification.

Gearbox captured on the changing edge
   The gearbox took the 250 MHz word on the 125 MHz clock at the edge on which the word
   changed, and the bench passed only because its half clock rose one delta cycle after
   the word clock (design review W9). The sign of the skew between the two divider
   outputs decided whether the new word or the old one was taken. With the bench's half
   clock 200 ps early, the gearbox of commit ef19f0e put out a contiguous stream one word
   earlier, so the sequence check passed, and the pairing check failed on all 32,000
   words (16 lanes of 2,000, half_early case of the logic bench of commit 993b65b run on
   the gearbox and half_clock port of commit ef19f0e). The gearbox now loads ``rx_data``
   on the word clock when a toggle, cleared by the divider reset, marks the edge on which
   the half clock falls. Every case, half_early and half_late among them, passes (logic
   bench on commit ffdfdc9).


CTLE layout
-----------

The CTLE is drawn by ``scripts/ctle_layout.py`` and judged by ``signoff/ctle.toml``. The
runs named below are the ``ctle`` bench (CTLE alone, behind the pad and termination) and
``ctle_ac`` on the extracted netlist, at slow unless stated.

Gate contacts under the least Metal1 area
   The first draw failed DRC 60 times on M1.d (0.09 um2), all on the pads that take each
   MOS unit's gate bar from its contact to Via1. A 0.29 um square holds the via but is
   too small on its own. The pad is now 0.36 um square.

Tracks of one pad
   Two Metal3 tracks held a single pad where a net's column stood over its only pad in a
   channel, 0.09 um2 against M3.d's 0.144 um2. A track is now at least 0.6 um long.

Wire loads refused by LVS
   The match refused the schematic, because its twelve estimated wire loads (cparasitic)
   are ideal elements that no layout holds. They were taken out of ``circuits/ctle.sp``.
   The extraction gives the wiring now, and the lane configuration simulates the
   extracted CTLE.

Peaking lost to the first routing
   The first extraction gave 2.62 dB of peaking at slow against 5.47 dB for the schematic
   without wire loads (layout of commit 55c49c4). Every net that left its channel ran to a
   Metal4 column beyond the right edge of all rows, and the n and p halves of each
   differential net had neighbouring tracks and columns. Each first-stage source carried
   about 190 fF, each first-stage output 97 fF, and srcn to srcp alone 67 fF. The columns
   now stand near the middle of their pads, the n halves take the lower tracks of a
   channel and the p halves the upper ones, and rows that share nets are neighbours. That
   brought the peaking back to 5.17 dB (commit ad5bd1a), 5.19 dB once the matched units grew
   to ten fingers, which shortened the output tracks (commit 6fbba10), and 5.21 dB with both
   stages' tails in one row (commit 7b780a1).

Rows sharing channels
   Mirroring every other row, so that two rows share one channel and the upper row's pads
   climb to Metal4 to pass the stubs from below, gave 5.08 dB. The first-stage gate's
   column then ran beside the input pair's drains and their coupling doubled to 8.8 fF. The
   first try of it also shorted vdd to vss where Metal2 stubs from both rows met in one
   column. Each row keeps its own channel.

Device probes in the CTLE bench
   The extraction names the devices anew, one for each finger, so the blocks bench at slow
   failed in ``ctle_ac``, whose saturation margin read vds and vdss of eight devices by
   name. Each of them is now copied by a one-finger probe beside the deck, biased through
   voltage-controlled sources from the device's own nodes, and the probe's vds and vdss
   stand for the device's. On the schematic at slow the probes give the same 95.44 mV as
   the devices did.

Inner nets lost under a layout fault
   With the planted degeneration fault the layout no longer matches, and Magic names the
   nets itself, so ``vref_cal`` failed on ``xfront.xctle.gate`` (blocks bench at slow, commit d6a228c
   with the fault's patch). Every inner net is now labelled on its first Metal3 track, which
   keeps its name in any extraction. The patched copy of commit b1b6063 then ran, with
   2.16 dB of peaking and a 34.6 mV model eye at slow.

Resized CTLE as drawn
   The resized CTLE was sized with wire loads from its floorplan (13 fF on each first-stage
   output, 8 fF on each output, 26 to 30 fF on the first-stage sources). Its extraction
   gives 30 to 33 fF, 21 to 25 fF and 78 to 82 fF there, about half of it between the
   interleaved strips of the devices themselves. The peaking is 5.57 dB at slow and 5.75 dB
   at slow_cold (``ctle`` bench, commit 9c2b032), against 5.80 and 5.96 dB for its schematic
   without wire loads. The gain peaks at 0.786 GHz at slow, short of the project's 0.8 GHz,
   and at 0.824 GHz at slow_cold (blocks bench at slow and ``ctle_ac`` at slow_cold on the
   same commit).

Cost of the extracted CTLE
   Magic extracts every finger as a device of its own, so the CTLE's netlist holds 252
   devices and 391 capacitors where the schematic holds 54 elements. ``vref_cal``, which is
   mostly the CTLE, took 155 CPU s at slow on the extracted netlist against 39 s on the
   schematic (commit d6a228c). A trial that merged the parallel fingers of the extracted
   netlist into one device each ran it in 32 s, with its figures within 0.3 mV. It was not
   adopted, because the benches simulate the netlist that signoff extracts, and a netlist of
   the project's own would have to be rebuilt from that extraction, which is refused under
   a planted layout fault.


CTLE in the lane configuration
------------------------------

Extracted CTLE in every bench
   With the layout key in the lane configuration, signoff hands every bench the CTLE as
   Magic extracts it, each finger its own device: 252 MOS and 391 capacitors against
   54 elements in the schematic. The slicer DAC deck at slow, which drives three slicers
   from the CTLE, took 12.0 minutes against 7.2 on the schematic on a shared machine
   (commit da0e320), and the slicer timing deck carries the same CTLE for about 700 CPU
   s. Each lane bench runs both decks before its transient, one deck at a time on the
   core that signoff gives it, so with the extracted CTLE a lane bench would take about
   70 minutes and the whole sign-off run, with its faults after the rows, close to its
   120 minutes. The lane configuration therefore simulates the schematic with the
   floorplan's wire loads, and the drawn CTLE is judged in its own configuration on
   the extracted netlist. The fix is a netlist of the extraction with each device's
   parallel fingers merged, which a trial on the reference filter deck brought from 155
   to 32 CPU s with figures within 0.3 mV.

Schematic and layout netlists
   LVS refuses the schematic's cparasitic wire loads, which the layout has no device
   for. ``make layout`` writes the CTLE's netlist less those lines to the build folder,
   and both the drawing script and LVS read that copy, so the schematic keeps its
   estimated loads for the benches that simulate it.

Slicer decision time at slow_cold
   The sign-off run of commit c7b992c stopped both lane benches and the blocks bench at
   slow_cold in the slicer timing deck, which printed no ``slicer_decision_ps``: the
   current-source slicer did not hand the 1 mV decision to its output latch before the
   comparator reset at the clock's falling edge. The deck at slow_cold on commit 6706548
   shows the input at the pins 2.5 mV above the code 0 threshold at the high test and
   0.16 mV on the wrong side of it at the low test, and q still low after the high test,
   while a full-swing decision reaches q in 406 ps. An unresolved decision now prints the
   clock's high time (496 ps at slow_cold) as its decision time with
   ``slicer_decision_resolved = 0``, so the row reads a bound that fails it and the
   benches go on. The slicer's first stage, whose sources were sized for the common mode
   at slow, gives too little gain cold, and that is the next step on this slicer.

Sign-off run of commit 3e21dfd
   The first sign-off run with the slicer decks on the CTLE, one deck at a time in each
   bench, spent 86 minutes on the spec rows (with hand runs beside it for the last 40)
   before its faults, and stopped at slow_cold on the slicer timing deck (above). Its
   lane benches took 3299 to 3939 CPU s, 1563 to 1711 s of them in block runs, and its
   blocks benches 1579 to 1849 s, which each fault on a model row runs once at each of
   its corners. One deck at a time, the whole run would reach CI's 120 minutes, so the
   configuration runs the blocks and lane benches' decks three at a time and the logic
   bench's cases six at a time again, and the CTLE's configuration runs beside the
   lane's. The run was stopped in its faults once the slow_cold benches had been run by
   hand on commit 6706548.

Lanes with the current-source slicer and the resized CTLE
   The lane benches of the sign-off run of commit 3e21dfd at typical, slow and fast, and
   those at slow_cold run by hand on commit 6706548, carried all 127 symbols with every
   slicer's decisions matching the level sent. The smallest inner eyes were 61.0, 50.5,
   56.2 and 55.6 mV and the model's errors 9.8, 11.4, 8.3 and 6.8 %. With 60 mVpp on the
   receiver supply the lane at slow lost one symbol at slicer b2 (eye 53.6 mV) and the
   lane at slow_cold none (eye 60.4 mV). Slicer b2 replayed on the slow run's saved
   inputs at a constant supply decided every symbol right with the common mode as
   recorded and held, so that error comes through the slicer's own supply and clock.
   The clock path moved 21.5 ps at slow_cold with the noise, against 18.1 ps with the
   earlier slicer and the 20 ps of its row, and 14.6 ps at slow against 12.0 ps.


Block decks shared between benches
   At each corner the blocks bench, the lane bench, the lane bench with supply noise and
   the DAC bench ran the same block decks again, and the stop 16 sign-off run took 103
   minutes. Every block deck now goes through a run cache in ``build/run-cache``. A run
   is stored under a digest of its deck with the hierarchy files inlined, the subcircuits
   of the cell netlist that its instances reach, its header (less any corner parameter
   that neither the deck nor those cells name, so the noise parameter reaches only the
   decks that use it), its ``.spiceinit``, the input files it names, and the size and
   time of the kit's libraries and the simulator, all less their comment lines. The first
   sign-off run with the cache (commit d2ecb8e) simulated the block decks of the lane
   benches with supply noise again, because signoff titles their header with the noise
   parameter in a comment line. The project's own folder is written the
   same in every copy, so a fault's copy of the project takes the runs that its patch
   does not reach and simulates the rest. Only runs that pass are stored. A deck being
   simulated by another bench is put back in the queue and waited for only when every
   deck left is busy, so the benches of one corner split its decks between them with
   one deck at a time each, and the configuration no longer runs three at a time.


Merged extraction in the lane configuration
-------------------------------------------

Every bench of ``signoff/elam.toml`` and every hand run now simulate the drawn CTLE from
``build/extracted/ctle_lane.spice``. ``make extract`` draws the layout, lets ``signoff
extract`` write the flat netlist, and ``scripts/merge_fingers.py`` merges it. Fingers of
one model and one size whose terminals are the same nets become one instance with the
kit's multiplier ``m``, with drain and source taken in either order and the junction
areas and perimeters averaged over the fingers, so their totals are kept. Capacitors
between the same two nets are summed and nothing else is changed. The CTLE cell in the
lane configuration names that file as its ``extracted`` netlist, and a hand run with no
such file stops with a message that names it.

Parallel fingers and run time
   The merge takes the extraction from 252 device instances (233 MOS) to 54 and keeps
   its 870 fF of capacitance. The ``ctle`` bench at slow gave the same DC gain (1.23751) and peaking
   (5.56745 dB) on the merged and on the finger-by-finger netlist of commit 7fcedce, and
   signoff's own extraction of commit 8a9a6cd gives 5.55303 dB at slow, exactly as the
   merged netlist does in ``ctle_ac``. Netgen matches the merged netlist to the schematic
   in ``signoff sim`` of the lane configuration.

   The slicer DAC deck at slow, run by hand three at a time on commit 5cc9c8e, took 394
   CPU s on the merged extraction and 681 CPU s on the finger-by-finger one, with the same
   figures (range 360.19 mV, largest step 3.115 mV, common-mode move 0.998 mV). The same
   deck on the schematic with its estimated wire loads (commit 68d2825), run beside them,
   took 397 CPU s and gave 360.85 mV, 3.120 mV and 1.040 mV. In the blocks bench at slow
   on commit 03ecd8c it took 299 CPU s, and the whole bench 1528 CPU s.

Layout faults stay with the CTLE's configuration
   With the degeneration fault's patch applied to a copy of commit 0df87ec, ``make
   extract`` stops, because ``signoff extract`` refuses a layout that does not match its
   schematic and writes no netlist. A layout fault therefore cannot be planted in the lane
   configuration, whose CTLE is the merged extraction, and the fault stays in
   ``signoff/ctle.toml``, where signoff extracts the faulty layout itself and the peaking
   row catches it.

Estimated wire loads dropped
   With the extraction in every bench the schematic's twelve estimated wire loads had no
   user left, so they were taken out of ``circuits/ctle.sp``. The drawing and LVS read
   that file directly, and the Makefile no longer writes a copy without them.

Tests of the run helper without the extraction
   The tests of ``elam.spice.run`` ran their small decks through the hand netlist, which
   now needs the CTLE's extraction, so on a fresh clone they would have stopped before
   ``make extract``. They now hand their runs an empty cell netlist, and their own tests
   check that a hand run without the extraction fails.

Peak of the drawn CTLE below its window
   On the extraction of commit 7fcedce the gain peaked at 0.786 GHz at slow against the
   project's 0.8 GHz (``ctle_ac``), with 1.238 of DC gain, 5.57 dB of peaking, and a peak
   at 1.163 GHz at fast. The peak follows the resistors and capacitors, which move 10 %
   each between the slow and fast corners, so the whole response had to move up by about
   4 % without costing DC gain, whose margin at slow was 3 %. Trials in ``ctle_ac`` at slow
   and fast on that layout:

   .. list-table::
      :header-rows: 1

      * - Change
        - Peak at slow (GHz)
        - DC gain at slow
        - Peaking at slow (dB)
        - Peak at fast (GHz)
      * - none
        - 0.786
        - 1.238
        - 5.57
        - 1.163
      * - first-stage outputs' and outputs' wiring halved in the netlist
        - 0.833
        - 1.238
        - 5.86
        - not run
      * - degeneration capacitor 6 % smaller
        - 0.805
        - 1.238
        - 5.48
        - 1.177
      * - output loads 4 % lower
        - 0.805
        - 1.195
        - 5.66
        - 1.177
      * - second pair 10 fingers instead of 12
        - 0.814
        - 1.172
        - 5.72
        - 1.204
      * - input pair 16 fingers instead of 20
        - 0.786
        - 1.205
        - 5.42
        - 1.163
      * - second-stage degeneration 20 % lower
        - 0.777
        - 1.284
        - 5.49
        - 1.150

   Every single change bought its peak with DC gain or peaking. Two changes were kept.
   The common-mode sense resistors (``xrcmp``, ``xrcmn``) are folded into two legs and
   stand beside the first-stage loads, so their row and its channel are gone. That takes
   the first-stage outputs from 33.3 to 31.3 fF of wiring and the outputs from 24.9 to
   20.6 fF, and moves the peak at slow to 0.796 GHz. Then each stage's loads and
   degeneration resistors are 5 % lower and its tail current 5 % higher (reference
   diodes of 28.5 instead of 30 um), which keeps its gain and common mode and moves its
   poles and zero up, and the second stage's degeneration is 10 % lower again for DC
   gain (commit 8a9a6cd, ``ctle_ac`` and ``return_loss`` one corner at a time):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Peak (GHz)
        - DC gain
        - Peaking (dB)
        - Level ratio
        - Output common mode (mV)
        - Power (mW)
        - Return loss (dB)
      * - typical
        - 1.002
        - 1.319
        - 5.78
        - 0.964
        - 284
        - 2.42
        - 25.7
      * - slow
        - 0.824
        - 1.237
        - 5.55
        - 0.957
        - 289
        - 2.18
        - 21.3
      * - slow_cold
        - 0.853
        - 1.297
        - 5.72
        - 0.948
        - 209
        - 1.49
        - 22.0
      * - fast
        - 1.218
        - 1.382
        - 5.64
        - 0.967
        - 288
        - 2.83
        - 25.5
      * - fast_hot_low
        - 1.086
        - 1.101
        - 5.05
        - 0.953
        - 298
        - 2.88
        - 26.0

   The blocks bench at slow on commit 03ecd8c gives the same CTLE figures, 43.9 mV of
   model windowed eye, 1.25 mV of slicer memory and a 435 ps decision time, the last two
   still over their rows as before (1.19 mV and 432 ps on the schematic CTLE). The CTLE
   draws about 4 % more power. The crossed corner fast_hot_low keeps its DC
   gain of 1.10, where the common-mode feedback takes first-stage current to hold the
   line-side device saturated (56 mV of margin there). At slow_passives_fast the DC gain
   is 1.17 and the peak 1.086 GHz, and at fast_passives_slow 1.46 and 0.914 GHz. The
   layout is 23,746 um2 (114.1 by 208.2 um).

DC gain at fast_hot_low
   The crossed corner fast_hot_low keeps a DC gain of 1.10 against 1.2 on commit 8a9a6cd
   (``ctle_ac``). Trials on that commit moved it little or at the cost of the second
   stage's headroom. With the common-mode feedback's injection device at 2, 2.5, 3.5 and
   4.5 um instead of 3 um the gain read 1.083, 1.095, 1.102 and 1.097, and the saturation
   margin 53, 60, 46 and 30 mV against 56 mV. With the output sinks' mirror at 3 and 2 um instead of
   4 um the gain rose to 1.132 and 1.144, but the output common mode rose to 317 and 338 mV
   and the saturation margin fell to 37 and 17 mV. The sizes were left as they are.

Receiver clock on a noisy supply
--------------------------------

Mechanism
   With 60 mVpp at 125 MHz on the receiver supplies the receiver clock bench at
   slow_cold on commit 68d2825 moved the slicer clocks by 21.5 ps, against the 20 ps of
   its row. A copy of that bench with the clock path's inner nodes saved, each supply's
   noise set on its own and every crossing timed from its pad crossing (at 0.6 V instead
   of the bench's 0.57 V), split the move as below. The shared path runs from the pads to
   the far end of the spine. The lane buffer is the spine comparator and the slicer clock
   driver of ``clk_buf``, on the lane's supply.

   =====================  =============  =============  =============
   Noise on               Whole path     Shared path    Lane buffer
                          a / b (ps)     a / b (ps)     a / b (ps)
   =====================  =============  =============  =============
   every supply           22.2 / 15.8    4.2 / 3.7      18.0 / 12.6
   shared receiver only   12.1 / 13.5    4.2 / 3.7      8.3 / 9.8
   lane buffers only      13.3 / 11.1    1.0 / 1.1      12.5 / 10.8
   slicers only           3.5 / 4.3      1.0 / 1.1      2.6 / 3.6
   =====================  =============  =============  =============

   Almost all of the move is in the lane buffer, whose slicer clock driver is its slowest
   stage (160 ps from mid at 0.6 V to ck at 0.6 V, of 445 ps from the pads). The
   comparator's output mid falls from a level that follows the lane supply, through the
   tail current, to a floor of 0.15 to 0.2 V that the tail sets. With the 8 um PMOS,
   ck had barely started when mid reached that floor, so most of its 120 ps rise ran
   with a PMOS overdrive that moved one for one with the supply. A sine fitted to the
   16 cycles of each run gives the move for a 30 mV rise of each supply. The lane supply
   made ck earlier by 6.0 ps (phase a) and 3.1 ps (phase b), and the shared receiver
   supply by 5.9 and 6.4 ps, because it lifts the spine's common mode and swing through
   its resistor loads and speeds the comparator. The two add. The slicers act only
   through their clock pins, whose inverter trip point and PMOS reset gates follow the
   slicer supply, and made ck later by 1.2 and 1.7 ps, against the other two. Their
   supply current flows from their own source, which moves no other node in this bench,
   so none of the move comes from it.

   The probe runs agree that the move follows the inverter's trip point on mid. Of the
   sizes tried at slow_cold, a wider PMOS or a narrower NMOS, which let ck finish
   earlier on mid's slew, lowered the move and lengthened the slicer clock's high time.
   A wider NMOS, a stronger mirror output or less tail current did the reverse.

Mend
   On commit 1adee3f the slicer clock driver's PMOS became 16 um instead of 8 um and its
   NMOS 8 um instead of 5 um, so ck rises while mid still slews, with the tail bias mirror
   at 6.5 um instead of 7 um (about 7 % less comparator current) to pay for the wider
   gates on mid. The driver is now 10/6 um with the 7 um mirror, for the reason given in
   "Slicer clock driver and the launch taps at slow". The
   attempts, on the receiver clock bench with 60 mVpp, were these (PMOS, NMOS, bias
   mirror and mirror output widths in um).

   ============================  ==========  ============  ===========  ===========
   Sizes                         Move (ps)   Insertion     Power share  High time
                                 slow_cold   (ps)          (mW)         (%)
   ============================  ==========  ============  ===========  ===========
   8, 5, 7, 6 (commit 68d2825)   21.47       441.6         1.798        53.2 to 61.4
   16, 5, 7, 6                   12.90       405.2         1.807        59.3 to 69.5
   16, 10, 7, 6                  15.78       419.1         1.826        55.8 to 64.5
   16, 10, 6.3, 6                17.34       428.8         1.749        54.6 to 62.9
   16, 8, 6.5, 6 (1adee3f)       16.72       420.0         1.765        56.1 to 64.8
   10, 6, 7, 6 (974014d, kept)   19.34       427.3         1.802        54.8 to 63.2
   16, 8, 6.5, 7                 21.14       434.1         1.774        52.0 to 58.8
   8, 5, 7, 6, tail and its      21.39       447.6         1.760        52.2 to 60.4
   diode at 0.5 um long
   ============================  ==========  ============  ===========  ===========

   At slow these sizes moved the clocks by 11.27 ps against 14.59 ps. The 16 um PMOS
   with the 5 um NMOS gave the smallest move but lengthened the high time to 69.5 % at
   slow_cold (71.9 % at slow with the 6.5 um mirror) and cost power at slow_cold. A
   tail of longer devices changed nothing, so the comparator's tail current is not the
   path from the shared supply.

   The receiver clock bench without supply noise, before (commit 68d2825) and after
   (commit 1adee3f), gave these figures at the four locked corners.

   ===========================  ===============  ===============  ===============  ===============
   Figure                       typical          fast             slow             slow_cold
   ===========================  ===============  ===============  ===============  ===============
   ``clock_insertion_ps``       382.6, 365.7     352.1, 340.5     424.3, 400.4     442.0, 420.5
   ``clock_startup_cycles``     1, 1             1, 1             2, 2             2, 2
   ``clock_share_mw``           2.411, 2.368     2.672, 2.635     2.133, 2.121     1.800, 1.767
   ``clock_ab_skew_ps``         0.50, 0.06       -0.18, -0.43     -9.26, -6.76     -3.23, -3.14
   high time (%)                50.0 to 54.7,    46.8 to 51.4,    55.0 to 63.3,    53.8 to 59.6,
                                52.2 to 56.9     48.6 to 53.2     57.8 to 65.6     57.2 to 62.6
   ``demux_clock_offset_a_ps``  -25.9, 15.2      -26.3, 9.8       -25.2, 24.0      -26.7, 24.1
   ``demux_clock_offset_b_ps``  -61.1, -23.0     -56.4, -23.4     -62.2, -20.6     -68.1, -22.9
   ===========================  ===============  ===============  ===============  ===============

   With 60 mVpp the clocks moved 16.72 ps at slow_cold (21.47 before) and 11.27 ps at
   slow (14.59 before). The slicer clocks now rise 33 to 51 ps earlier against the
   demultiplexer clocks, whose buffer still hangs on mid, and their high time is 1.8 to
   3.4 points longer. The high time was already outside the 45 to 55 % of the
   architecture's budget at the slow corners before this change.

   The probe runs repeated at slow_cold on commit 1adee3f show where the rest comes
   from. With every supply noisy the whole path moved 17.2 ps (phase a) and 12.2 ps
   (phase b). The shared receiver supply alone now moves it 17.1 and 17.4 ps, 8.3 ps
   earlier for each 30 mV, of which 1.8 ps is in the shared path and the rest in the lane
   comparator. The lane supply alone moves it 6.0 and 12.7 ps, with almost nothing in
   phase with the supply for phase a, phase b 4.1 ps later, and both about 2 to 3 ps
   that lag the supply by a quarter of its period. The slicers alone move it 2.2 and
   3.0 ps. The next step is the lane comparator's response to the spine's common mode
   and swing, which follow the shared supply through the receiver's resistor loads.

Lane at slow with the supply noise
   The lane bench at slow with 60 mVpp on the receiver supply, on commit 1adee3f,
   decided all 127 symbols right at every slicer, where the run of commit 3e21dfd lost
   one at slicer b2. Its smallest inner eye was 54.2 mV (53.6 mV before), the model's
   error 12.1 %, the tap 11 and the energy 3.89 pJ/bit, and its own clock block run
   moved the slicer clocks by 11.27 ps. The bench took 3192 CPU s. Whether the earlier
   clock edge or the smaller move cleared slicer b2 was not separated.

Slicer clock driver and the launch taps at slow
   With the 16/8 um slicer clock driver above and the drawn CTLE on its
   merged extraction together, training on the model at slow found no launch tap (status
   0x0076, mask 0), with and without the supply noise, though each change alone trained
   at tap 11. The driver brought the slicer clocks 24 ps earlier at slow (insertion 400
   against 424 ps), and with the drawn CTLE's own delay the eye's centre fell midway
   between two of the line's 98 ps taps. The model's best tap sat 49.5 ps from the centre
   with a 41.4 mV inner eye, against 14 ps and 48.9 mV with the earlier driver, and no tap
   left every one of the sixteen model lanes open (lane bench at slow on commit 3b977ec,
   where the bench stops after training). The driver is now 10/6 um with the 7 um bias
   mirror (commit 974014d). With these sizes on commit 3b977ec the receiver clock bench
   gives 410 ps of insertion at slow and a 19.34 ps move with 60 mVpp at slow_cold (427 ps
   there), and the model at slow puts tap 11 within 3 ps of the centre, so training
   passes with and without the noise.
   The coarse launch taps are the real fault, and the clock gate with a fine stage that
   the launch delay still needs will take this alignment off every clock-path change.


Slicer deck cost
----------------

Where the time goes
   The slicer timing and DAC decks were run by hand at slow and typical on commit
   68d2825, one thread each, with ngspice's statistics printed after every analysis. The
   table gives the timing deck's analyses at slow. The CPU seconds of one analysis of
   each kind come from a separate run of the same netlist at slow. Every search run of
   both decks steps at its 10 ps limit except near the clock edges, and about 1.4 s of a
   2.45 ns run is its operating point.

   ==============================  =====  ===========  =====
   Timing deck at slow             Runs   Points each  CPU s
   ==============================  =====  ===========  =====
   operating points                15                  1.1
   code 0 memory search, 5.4 ns    13     643          9.9
   threshold searches, 2.45 ns     51     299          5.3
   aperture searches, 2.45 ns      58     299          5.3
   memory residue, 5 ps, 5.4 ns    1      1191         15.5
   clock stopped, 12.3 ns          1      1453         20.6
   clocked, 4 ps, 12.3 ns          1      3289         43.4
   ==============================  =====  ===========  =====

   Most of the searches ran into the edge of their first window and ran again over the
   next one. At slow the code 0 search took 5 and then 8 runs, the thresholds at -96 and
   96 took 5 and then 11, the aperture at code 0 took 6 and then 8, and those at -45,
   -48 and -96 took 4 and then 8. The DAC deck at slow made 305 runs of 0.7 ns (91
   points, about 1.2 CPU s each, of which the operating point is 0.15 to 0.4 s). Its
   common-mode searches at -96 and 96 took 7 and then 12 runs each, because their first
   window is centred on the home code's threshold at the pins while the search steps
   the line source, which the CTLE compresses by more than the 6 mV of that window.

Searches from guesses
   Each search keeps its windows, and so its lattice of test levels, but first narrows
   its window to 2^k cells around a guess without simulating. A threshold inside the
   narrow window is found in the same cell as before. A search whose result lies at an
   inner edge of the narrow window, where no test moved that bound, repeats the whole
   window, and a guess outside the window tests only the edge cells on its side before
   the wider window is searched. A wrong guess therefore costs the narrow runs on top of
   the old search, and never moves a figure. Two searches read more than the verdict
   of their runs. The code 0 memory search's second test sees what the CTLE keeps of the
   first test's level, and each aperture search's last run gives the delay to the pins, so
   these two halve their window toward the guess, and their runs are exactly the last
   runs of the old search.

   ==========================  ==========================================  ===============
   Search                      Guess                                       Narrowed
   ==========================  ==========================================  ===============
   memory, code 0              -1.25 and -0.45 mV                          5 of 8
   threshold at -45            -131.4 mV                                   6 of 9
   thresholds at -48 and 48    1.0685 times -45's, and -48's negated,      2 of 5
                               less 1.5 mV
   thresholds at -96 and 96    2.095 times -48's, and -96's negated,       3 of 5,
                               less 7.9 mV                                 5, 4 of 11
   aperture at code 0          source step at 28 ps                        3 of 8
   apertures at other codes    code 0's step plus 10, 10, 10, none and     3 of 4
                               -12 ps, in the whole window plus 20 ps
                               (3 and -16 ps for 48 and 96)                3 of 8
   DAC ends                    -369 mV, then code -128's negated           8, 7 of 11
   DAC codes without a pair    the line plus the last code's distance      6 of 8
                               from it (the first of them 7)
   DAC grid                    full-scale thresholds either side,          7 of 9,
                               moved by two operating points               8 of 12
   DAC common-mode moves       the home code's level on the line source    6 of 7, 8 of 12
   ==========================  ==========================================  ===============

   The guesses come from the step times and thresholds at slow and typical. At another
   corner a search may repeat its whole window, and it then costs its narrow runs more
   than before.

Figures and CPU seconds
   Every printed figure of both decks is the same to the last digit at slow and at
   typical, on commit bc6b7f0 at slow and 1a1ae12 at typical against commit 68d2825.
   The two commits differ only after a failed guess, which no search at typical met.
   The timing deck now prints ``slicer_aperture_m48_ps`` before
   ``slicer_aperture_m96_ps``, the guess of each threshold search, and the step time
   and guess of each aperture search. The resolutions a change would have had to hold
   are 0.1 mV on thresholds, hysteresis, memory, kickback and every DAC figure, 1 ps on
   apertures, decision and clock-to-output times, and 1 % on power.

   ==========================  ==========  ==========  ==========  ==========
   Figure                      Slow        After       Typical     After
   ==========================  ==========  ==========  ==========  ==========
   slicer_hysteresis_mv        1.1875      1.1875      0.5         0.5
   slicer_memory_mv            1.1875      1.1875      0.5         0.5
   slicer_aperture_ps          91.6031     91.6031     82.0569     82.0569
   slicer_aperture_outer_ps    105.933     105.933     86.8969     86.8969
   slicer_aperture_m96_ps      108.721     108.721     85.8269     85.8269
   slicer_aperture_m48_ps      107.997     107.997     86.7769     86.7769
   slicer_aperture_p48_ps      107.693     107.693     88.0269     88.0269
   slicer_aperture_p96_ps      104.593     104.593     87.7469     87.7469
   slicer_memory_pins_mv       0.35534     0.35534     0.0546522   0.0546522
   slicer_decision_ps          432.065     432.065     312.072     312.072
   slicer_clk_q_ps             382.724     382.724     284.125     284.125
   slicer_power_uw             463.205     463.205     584.532     584.532
   slicer_kickback_mv          0.31742     0.31742     0.07374     0.07374
   slicer_kickback_cm_mv       1.1988      1.1988      5.4842      5.4842
   dac_range_mv                360.846     360.846     372.931     372.931
   dac_step_mv                 3.11954     3.11954     3.17828     3.17828
   dac_offset_mv               2.24459     2.24459     -0.671602   -0.671602
   dac_monotonic               1           1           1           1
   dac_lsb_mv                  2.84611     2.84611     2.94391     2.94391
   dac_zero_code               -0.788652   -0.788652   0.228133    0.228133
   dac_threshold_m96_mv        -265.232    -265.232    -282.586    -282.586
   dac_threshold_m48_mv        -131.269    -131.269    -141.381    -141.381
   dac_threshold_0_mv          2.17349     2.17349     -0.664893   -0.664893
   dac_threshold_p48_mv        137.209     137.209     141.208     141.208
   dac_threshold_p96_mv        272.4       272.4       282.496     282.496
   dac_cm_move_mv              1.0395      1.0395      1.292       1.292
   dac_cm_move_96_mv           2.893       2.893       1.9835      1.9835
   ==========================  ==========  ==========  ==========  ==========

   The CPU seconds below are of hand runs on a machine shared with other runs, whose
   load put one DAC run at 1.20 to 1.73 CPU s, so the transients are given beside
   them. The runs printed ngspice's statistics after each analysis, which changes no
   figure, and their decks differ from those commits only in comments.

   =============  ==========  ===================  ===================
   Deck           Corner      Transients           CPU s
   =============  ==========  ===================  ===================
   slicer_timing  slow        125 to 57            844.9 to 399.5
   slicer_timing  typical     101 to 48            820.4 to 394.4
   slicer_dac     slow        305 to 224           365.9 to 252.0
   slicer_dac     typical     293 to 223           507.4 to 279.6
   =============  ==========  ===================  ===================

   The timing deck's remaining time is mostly its three fixed transients (80 s at slow)
   and its 15 operating points. Most of the DAC deck's runs were already four-run
   searches next to a found code, so it gains less.

Changes not taken
   A 20 ps step limit on the DAC deck's runs (commit 68d2825 with the searches above, at
   slow) took 208 CPU s against 305, but moved every threshold on the line by 0.10 to
   0.18 mV. A 15 ps limit took 239 s and moved ``dac_range_mv`` and ``dac_offset_mv``
   by 0.11 mV. Starting the DAC deck's clock at 20 ps instead of 100 ps, with the runs
   ending at 0.6 ns, moved the thresholds on the line by 1.9 to 2.3 mV and the range by
   2.7 mV, although the slicers should sit still before the clock edge. The two changes
   were not tried apart. A first version of
   the timing deck guessed the grid codes' thresholds on the straight line through the
   pins' thresholds at codes 0 and -45 and missed by 3.4 and 6.5 mV at 48 and 96, whose
   outer companion sits at -45, so the search at 96 took 24 runs. Its aperture windows
   were centred on the guess rather than halved toward it, which moved
   ``slicer_aperture_p48_ps`` by 0.2 ps through the delay read in a different last run.

Memory search after a failed guess
   The timing deck of commit bc6b7f0 on a copy with the broken ladder of bit 6 (at
   typical) never finished. Its code 0 thresholds lie near -8.6 mV, outside the eighth
   of the +-8 mV window that the guesses pick, so the search repeated the whole window
   with no narrowing. The code still halved that window toward the guesses all the way
   down without a run, found no moved bound at an inner edge, and repeated without end.
   The halving now runs only while the search narrows. At slow and typical the memory
   search narrows and is unchanged.
   On that copy at typical the timing deck of commit 6c9d7fa printed the same 16
   figures as the deck of commit 68d2825, in 696.6 CPU s against 778.9, and the DAC
   deck of commit 1a1ae12 printed ``dac_monotonic = 0`` with a 77.2 mV step in 883.7 s.

Slicer b2 on a noisy supply, third attempt
   The lane bench at slow with 60 mVpp on the circuits of commit 974014d (the drawn CTLE
   and the 10/6 um slicer clock driver) lost 1 of 127 symbols at slicer b2 again, with a
   56.3 mV inner eye and a 13.1 ps clock move. b2's decisions fit no single threshold:
   the lowest input it read high lies 29.7 mV above its placed threshold and the highest
   it read low 19.5 mV above it, so the noise moved its threshold or its instant during
   the run, as in the earlier replay at a constant supply. The lane at slow without the
   noise carried every symbol (eye 53.4 mV). With the 16/8 um driver on the schematic CTLE
   the same case carried every symbol, but that driver cannot stay with the drawn CTLE
   until the launch delay has a fine stage ("Slicer clock driver and the launch taps at
   slow"). The row stays pending with
   these three attempts.

Sign-off run of commit 6c19be6
   The first sign-off run with the drawn CTLE in every bench and the block decks shared
   through the run cache took 84 minutes in a fresh clone on 8 cores, against 103 for the
   run before it. Its spec rows took 53 minutes and its faults 29. Signoff started the six
   lane benches first, and each corner's benches split its block decks, so the lanes at
   slow reached their transistor runs 12 minutes in. The lane runs themselves, 1470 to
   1805 CPU s each with training, then set the end of the spec rows. In the faults the
   threshold ladder's leg fault ran the DAC deck at the four corners two at a time, and
   the faulted deck took about 14 minutes a corner (884 CPU s at typical by hand, against
   280 without the fault), so that fault alone took the 29 minutes. The driver fault's blocks benches simulated only
   the transmit decks that its patch reaches and took the rest from the copied cache. Both
   the lane runs and the faulted DAC deck must shrink before the run fits 60 minutes.


Threshold ladder at DC
----------------------

Ladder deck
   Whether the threshold DAC is monotonic depends on its two R-2R ladders and their
   drivers, which are static, so the ``dac_monotonic`` row now reads the ``slicer_ladder``
   deck (bench ``ladder``) over all 256 codes. One slicer has its inputs at 0.3 V through
   the CTLE's output resistance, its clock held low through the clock driver's
   resistance and its code from static sources through the logic's output resistance.
   At each code from -128 to 127, in two's complement, an operating point gives the
   threshold pair's gate differential g2 - g1, on which the threshold rises. The deck
   prints ``dac_monotonic`` as 1 only when every step rises by more than 1 uV, together
   with the smallest and largest step and the differential at both end codes. The
   transient deck's own figure on its 25 codes across the carries, with three slicers on
   the CTLE, is kept by the row ``dac_threshold_carries``.

   ngspice's ``$&`` substitution prints six significant digits whatever ``numdgt`` is set
   to, so the levels are written straight into a vector of the constant plot instead of
   being passed through a string. Run with ``reltol=1e-7`` the deck gave the same 256
   levels to the printed digits (``slicer_ladder`` at typical and slow_cold on a variant of
   commit 9b056d2).

Figures and CPU seconds
   The runs are ``slicer_ladder`` at the four locked corners on commit 0ccbcb4, through
   ``signoff sim``, with the CPU seconds of the whole command. The faulted copy is the
   same commit's tracked files with the planted leg fault of bit 6 applied.

   ==========  =========  ==========  ==========  ==========  ==========  =====
   Corner      Monotonic  Least step  Most step   Code -128   Code 127    CPU
                          (mV)        (mV)        (mV)        (mV)        (s)
   ==========  =========  ==========  ==========  ==========  ==========  =====
   typical     1          2.708       3.155       -369.05     366.09      13.8
   slow        1          2.524       2.974       -350.47     347.64      11.9
   slow_cold   1          2.563       2.997       -350.58     347.76      8.1
   fast        1          2.878       3.346       -387.63     384.54      8.3
   ==========  =========  ==========  ==========  ==========  ==========  =====

   ==========  =========  ==========  ==========  ==========  ==========  =====
   Faulted     Monotonic  Least step  Most step   Code -128   Code 127    CPU
                          (mV)        (mV)        (mV)        (mV)        (s)
   ==========  =========  ==========  ==========  ==========  ==========  =====
   typical     0          -32.95      74.01       -371.80     388.33      15.9
   slow        0          -31.45      70.27       -353.08     368.78      14.1
   slow_cold   0          -31.33      70.31       -353.19     368.89      8.7
   fast        0          -34.45      77.75       -390.52     407.89      8.4
   ==========  =========  ==========  ==========  ==========  ==========  =====

   On the faulted copy at fast the one step back is from code -1 to 0, and the two
   largest steps, 77.75 mV each, are at the carries into bit 6 (-65 to -64 and 63 to
   64). The fault's rerun of its row now costs 8 to 16 CPU s a corner, against about
   884 s for the transient DAC deck on the same fault.

Logic bench cost
----------------

Where the time goes
   The good case alone took 125.9 CPU s in Icarus for 93,600 register cycles to DONE and
   957 us of simulated time (logic bench on commit b1d42e2). Icarus has no profiler, so
   copies of the testbench with one clock or process removed were run to 200 us of the
   good case on the same table. Each copy changes the course of training, so the figures
   split the cost only roughly.

   ================================================  =====  =========================
   Copy of the testbench                             CPU s  Reached at 200 us
   ================================================  =====  =========================
   as committed                                      19.1   phase search
   receiver's cache refresh disabled                 19.2   offset trim, lane 10
   transmit word clock stopped                       18.0   done, every lane failed
   behavioural receiver off (``+noreceiver``)        5.1    offset trim, lane 12
   receive part's word clock tied low                9.3    offset trim, lane 4
   forwarded clock dead                              3.3    offset trim, lane 4
   both word clocks stopped                          1.0    offset trim, lane 4
   ================================================  =====  =========================

   The receive part's word-clock logic (16 checkers, the measurement and the gearbox) took
   about half of the time, the behavioural receiver and the dividers at every word edge
   about a third, the transmit part with the tracker of the sent pattern about a tenth and
   the register clock 5 %. The refresh of the cached decisions cost nothing measurable.
   Fewer testbench events could therefore save at most a third, and the training cases
   were moved to Verilator, where the good case took 1.4 CPU s with the same output.

Verilator build size
   The first Verilator build of the testbench took 185 CPU s, because Verilator unrolled
   the loops of the checks at every call site of the inlined tasks and wrote 21 MB of C++.
   With ``--unroll-count 1`` the model is 2.5 MB and compiles in about 50 CPU s, and the
   good case runs in 2.2 s against 2.5 s unrolled. Lower C++ optimisation compiled faster
   but ran slower (29 s and 18.6 s a case at -O0, 45 s and 6.2 s at -O1), so the default
   -Os was kept.

Logic table time
   Each of the four tables took about 29 CPU s, most of it in 97,536 calls that sampled
   the lane's waveform at one instant each. The table now samples each phase of a tap in
   one call, writes the same four files byte for byte and takes about 10 CPU s, most of
   it the channel deck and the imports.

Gearbox fault target without the extracted CTLE
   ``make gearbox-zero-fault`` on commit 884193e stopped at the first table, because the
   channel deck that the table runs reads the extracted CTLE, which a copy of the tracked
   files does not hold, and the target ended with no failure count. It now runs
   ``make extract`` first and copies ``build/extracted`` into the scratch copy, and the
   bench fails with ``failures = 36``.

Before and after
   The logic bench took 1,335 CPU s in Icarus one simulation at a time (commit b1d42e2)
   and 108 CPU s with the training cases in Verilator (commit 95adf20), 127 CPU s under
   ``signoff sim`` (commit 884193e). Every case printed the same checks, taps and codes in
   both simulators.

Reference lane and the latency tail
-----------------------------------

The lane deck's transient settings are judged against a reference run of the same lane
at typical (``make reference-lane``), which keeps the deck and changes only the simulator's
settings. Every run here holds tap 3 and codes -45 -3 39 / -45 -2 39, which training on
the model gave at typical in each of them, and ends at 108 ns unless stated.

====================  ===========  =======  ======  ======================================
Run                   Step limit   reltol   trtol   Commit
====================  ===========  =======  ======  ======================================
deck                  20 ps        1e-3     7       f747ea0, as committed in b1d42e2
reference             5 ps         1e-4     1       f747ea0, ``make reference-lane``
trtol 14              20 ps        1e-3     14      f747ea0, ``--option trtol=14``
trtol 20              20 ps        1e-3     20      f747ea0, ``--option trtol=20``
trtol 10              20 ps        1e-3     10      f747ea0, ``--option trtol=10``
abstol, vntol         20 ps        1e-3     7       f747ea0, abstol 1e-10, vntol 1e-5
latency tail          20 ps        1e-3     7       a1bba74, ending at 104 ns
====================  ===========  =======  ======  ======================================

The comparison (``scripts/bench.py compare``) pairs the 127 sampling edges of two runs one
to one and takes the largest difference of each figure: the three inner eyes, each
slicer's input at its own instants, the clock crossings that set the instants, the
sampling offset, the energy per bit, the symbol errors and the slicer decisions. It refuses
runs on another tap or other codes. The deck's own error against the reference is the bar,
and a setting is kept only where each of its figures lies within the bar.

The reference run (``make reference-lane`` at typical on commit f747ea0) took 5,203 CPU s
for 40,954 time points, against 1,356 s and 11,073 points for the deck. It read an inner
eye of 52.44 mV against the deck's 51.69 mV, a sampling offset of -15.86 ps against
-13.75 ps and 4.717 pJ/bit against 4.720, with 0 symbol errors, a latency of 9 symbols and
the same slicer decisions. Its first operating point under reltol 1e-4 failed and the retry
with ``gmin=1e-10`` went through, where every run at the deck's tolerances converged at the
first attempt.

The table gives each run's error against the reference, each figure as its largest
difference over the 127 edges. The eye column is the largest error of the three inner
eyes, and the slicer column the largest of the six slicers, which are judged one by one.
The deck's row is the bar. The CPU seconds were taken with up to four lane runs side by
side on the shared machine, so the time points are the better measure.

=========================  ======  ======  =====  =======  ========  ======  ========  ======  =========  ====
Setting                    CPU s   Points  Eye    Slicer   Instants  Offset  Energy    Symbol  Decisions  Kept
                                           (mV)   inputs   (ps)      (ps)    (fJ/bit)  errors  changed
                                                  (mV)
=========================  ======  ======  =====  =======  ========  ======  ========  ======  =========  ====
deck                       1,356   11,073  0.75   1.47     8.29      2.11    3.42      0       0          bar
trtol 14                   1,226   9,997   0.81   1.95     9.12      2.67    3.35      0       0          no
trtol 20                   1,400   9,714   0.89   1.81     10.25     3.12    3.45      0       0          no
trtol 10                   1,371   10,445  0.62   1.66     8.91      1.99    3.57      0       0          no
abstol 1e-10, vntol 1e-5   1,411   11,068  0.85   1.47     8.30      2.10    3.45      0       0          no
=========================  ======  ======  =====  =======  ========  ======  ========  ======  =========  ====

No setting is kept. trtol 14 lies past the bar on nine figures (the eye, all six slicers,
the instants and the offset), trtol 20 on those and the energy, trtol 10 on the six
slicers, the instants and the energy, and the looser absolute tolerances on the eye,
slicers b1 and b2, the instants and the energy. trtol 10, 14 and 20 take 5.7, 9.7 and
12.3 % fewer time points, and the looser absolute tolerances 5 fewer. Measured against the
deck run instead, every trial moved the smallest inner eye by at most 0.14 mV and the slicer
inputs by at most 0.5 mV, so the deck's own error against the reference (0.75 mV on the
eye, 1.5 mV on the slicer inputs, 2.1 ps on the offset) is the larger part of each trial's.
The lane latency tail run (commit a1bba74) equals the deck run on every compared figure and
so has the deck's error.

Latency tail
   The lane ran 24 symbols past the 127 compared ones for its latency search, where the
   lane runs read at typical, slow and slow_cold had found 6 to 9 symbols (no fast run was
   read). The search now reaches 12 symbols, the largest latency met plus a margin of 3,
   and the run ends at 104 ns instead of 108 ns. A run whose best latency is the last one
   searched fails, because the true latency may then lie past the tail. At typical the
   first word clock edge after start-up comes 2.25 ns after it and the first sampling edge
   0.27 ns after it, so a symbol reaches its captured word 6.48 ns after its sampling edge
   at the most. The margin of 3 symbols is 1.5 ns of that delay, or of the word clock
   against the sampling edges, and a corner that moves either by more fails the bench
   rather than losing part of the pattern. The lane bench at typical on commit a1bba74 found
   a latency of 9 symbols and took 10,651 time points against 11,073, and every compared
   figure of it equals that of the deck run above to the last digit. Its 1,543 CPU s
   against 1,356 s are the shared machine's spread, so the 3.8 % fewer time points are
   the better measure of the saving. The bench now simulates 396 bits.
   Since any search past 9 symbols needs the eighteenth word after start-up, and those
   18 words hold the pattern and 17 symbols more, the search was then widened to 17
   symbols with the same stop time. That covers a word clock phase a whole word later
   than at typical, which the fast corner, not yet read, could bring.

A deck edited under a running bench
   The lane bench reads ``benches/lane.sp`` only when its transient starts, after the
   block decks and training, but its Python is loaded at the start. A bench started on
   commit b1d42e2 therefore ran the deck of the next change, whose step limit comes from
   the stimulus, without that stimulus line. ngspice reported the missing variable, ran
   the transient at its default step limit, and the bench would have failed on the error
   only at the end, so the run was stopped. Runs compared with each other are now made
   from an unchanged copy of one commit.


Sign-off run of commit 8df967f
------------------------------

The sign-off run of commit 8df967f in a fresh clone (``.ci/run`` with an empty HOME) took
46 minutes on 8 cores, against 84 for commit 6c19be6. Its spec rows took 2,457 s and its
faults 196 s, and every figure of the earlier run came out the same. Three changes made
the difference. The ladder fault now fails the DC ladder deck, which takes seconds a
corner where the faulted transient DAC deck took about 14 minutes. The logic bench and the
lane's training run in Verilator, one simulation at a time, so the logic bench no longer
puts six processes on the machine while the lanes run. The lane's tail ends at 104 ns.

Signoff runs at most eight benches at once, in the order in which the rows first name
them. The six lane benches and the blocks benches at slow and slow_cold started first, so
the lanes at typical and fast simulated their block decks alone until the blocks benches of
their corners started 8 and 10 minutes in. The lane at fast reached its transistor run 19
minutes in and set the end of the spec rows. Its decks came in the list's order, with the
slicer timing deck third and the DAC deck fifth, and the blocks bench that joined it ran
the reference and demultiplexer decks, which the lane does not read, before the receiver
clock deck that the lane then waited for. Commit 7ca2e84 puts the decks longest first
(slicer timing, DAC, receiver clock), so a bench alone at its corner starts on the deck
that sets its wait, and the blocks bench runs the lane's decks before its own.

The sign-off run of commit dbb7c7e, with that order, took 48 minutes (spec rows 2,571 s,
faults 195 s) with every figure the same. The lane at fast reached its transistor run 17.5
minutes in, against 19, because the blocks bench of its corner started only 12.5 minutes
in, and the lane then waited for the model fit and the Verilator build (about 2 minutes).
The order alone therefore gains little while signoff starts the blocks benches of typical
and fast last.

Benches without a run cache
---------------------------

The blocks, lane and DAC benches of one corner had shared their block decks through a run
cache in ``build/run-cache``, so a bench printed CPU seconds of runs that another bench had
made (design review X9). The cache and the DAC bench are gone. Each bench now simulates the
decks it reads at its own corner and prints the CPU seconds of those runs only. The blocks
bench runs all twelve block decks in full and fits the model, and the project rows on the
DAC read its figures. The lane bench runs the ten decks whose figures and data files the
model and the training read. It leaves out ``vref_cal``, whose figure the model takes from
``clk_rx``, and ``demux4``.

The slicer timing and DAC decks have a lane-only form, which the lane bench selects with
``.csparam lane_only=1`` after the deck's own default of 0. It keeps the threshold and
aperture grid at codes -96, -48, 0, 48 and 96 and leaves out what only the blocks bench's
rows read. The timing deck searches the code 0 threshold after a low decision alone, on
runs that stop after that test, and skips the aperture at code -45, the memory at the pins,
the decision time, the power and the kickback. A run that stops at 3.4 ns has the same time
points and voltages as the full run's up to its last point, and each search ends on the
same lattice cell. The DAC deck finds codes -128 and 127 alone and guesses each grid code
on the straight line between them, where the full deck interpolates between its neighbouring
full-scale codes. It skips the inner full-scale codes and the common-mode searches. A guess
only narrows the window on the same lattice, so it changes which runs find a threshold and
not the cell that holds it.

Every grid figure of the lane-only form equals the full deck's at the four sign-off corners.
The table gives each deck's CPU seconds. Typical comes from the blocks and lane benches at
typical on commit 522827f, and the other corners from ``scripts/deck.py`` runs on the same
commit with and without ``--lane-only``, whose CPU seconds include the script's own start.

===========  ==================  ==================  ===========  ==============
Corner       Timing deck, full   Timing, lane-only   DAC, full    DAC, lane-only
===========  ==================  ==================  ===========  ==============
typical      145.8               108.1               111.9        28.2
slow         171.8               123.8               106.1        29.2
slow_cold    303.1               249.3               172.6        69.9
fast         183.9               140.4               124.9        31.3
===========  ==================  ==================  ===========  ==============

At slow_cold the line between the end codes lies 5.1 to 6.7 mV from the thresholds at
codes -96, -48 and 0, beyond the 4 mV either side of a guess that the narrow window holds,
so the lane-only DAC deck searches those three over the whole window.

The two benches at typical on commit 522827f, each run alone with ``--jobs 1``, printed the
CPU seconds below. Every figure that both benches print is the same in both, and the lane
read 0 of 127 symbols wrong, an inner eye of 51.69 mV, a model error of 2.67 %, tap 3,
codes -45 -3 39 / -45 -2 39 and 4.72 pJ/bit, as in the sign-off run of commit 8df967f.

=========================  ======  =====
CPU s                      blocks  lane
=========================  ======  =====
slicer_timing              145.8   108.1
slicer_dac                 111.9   28.2
clk_rx                     54.2    54.2
tx_serializer              23.9    22.3
tx_skew                    23.4    21.8
clk_delay                  19.4    19.4
vref_cal                   16.3
tx_driver                  15.1    15.7
demux4                     8.1
channel                    2.7     2.5
ctle_ac                    2.0     1.9
return_loss                0.2     0.2
block decks (block_cpu_s)  423.1   274.4
training in Verilator              25.4
lane transient                     653.6
bench, children included   449.4   983.6
=========================  ======  =====

The lane transient took 10,651 time points for 396 bits, 1.65 CPU s a bit on this machine,
where the sign-off run of commit 8df967f printed 1,279 CPU s for the same transient and its
training at typical. Two shorter runs of the same lane deck and stimulus show where it goes.
Stopped at 20 ps, the operating point and the first 16 points took 22.0 CPU s. Stopped at
the end of the 30 ns start-up, the run took 230.2 CPU s and 2,994 points, so the start-up
costs about a third of the transient and the 74 ns of pattern and latency tail the rest.

Receive logic at the slow Liberty corner
----------------------------------------

A trial of the kit's stock flow on the logic of commit 0c4d66a missed set-up at the slow
Liberty corner (1.08 V, 125 C) by 1.63 ns on the 4 ns receive word clock (design review
X19). The measurement block formed each word's qualifying bits, counted them and added the
count to its saturating total in one cycle, 24 cells from the checker's expected MSBs, and
the checker's lock ran through three chained 16-bit pattern steps, 21 cells. The qualifying
bits, their sums and the saturating add now sit in three register stages, and the checker
registers its prediction of the next word, so each count arrives one word later. The codes
that training finds on the model moved by at most one step at typical and slow, and with the
old logic's answer delayed by two words they came out the same, so the latency is the only
change.

Detailed routing of the receive logic
-------------------------------------

With 30 % of every routing layer held back in global routing, the detailed router's first
pass on elam_rx left 8,262 violations, and the route step took 37 minutes on two threads,
5,037 CPU s of the flow's 5,440 (flow on the logic of commit dfcc5c6). Metal2 carries most
of the cells' pin access. Held back 60 %, it left 4,556 violations after the first pass and
the route step took 17 minutes on the same logic and threads, with set-up slack at the slow
corner of +0.051 ns against +0.045 ns.

Checker and sequencer
---------------------

Five faults of the training logic were found in cases that the logic bench did not run
(design review X5 to X8 and X18). Each now has its own bench case, and each case failed
when that finding's old behaviour was put back into a scratch copy.

- With the transmitter stopped, the selected checker predicted zeros from zeros and counted
  no error. Errors now count only while the checker is locked, and an unlocked word or one
  that loses the signal counts every bit and symbol, with a status flag.
- A measurement aborted while the word clock stood still left its request to be raised
  again, and the next count returned the old one. The time-out now raises an abort that the
  word domain acknowledges in any state.
- A transmit register answer carried no address, so a late answer was taken by the next
  read, and any host read held the training engine. Answers now carry their address, late
  ones are dropped, and only reads of the transmit part wait for its bus.
- One missed pulse of the half clock's divider stage mispaired every later word. The
  gearbox now samples the half clock on the falling word-clock edge at every word and
  realigns with a flag.
- Loss of signal was a run of more than 7 equal MSBs, which PRBS15 and PRBS31 hold on a
  clean link, and a middle slicer parked on a level's median during adaptation unlocked the
  checker. Loss is now a run longer than the pattern's longest, and once locked the
  checker's generator runs free and gives adaptation its expected levels.

Sign-off run of commit d1725d6
------------------------------

The sign-off run of commit d1725d6 in a fresh clone (``.ci/run`` with an empty HOME) took
4,525 s and 16,474 CPU s with its children on 8 cores, against 12,000 CPU s, and ended
SIGNOFF OPEN with 33 of 38 spec items met, every failing one pending, and the three faults
caught. Two flow runs of another working copy shared the machine for most of it, so the
simulators' CPU seconds may read a little high. The split by bench is below, from the
figures that each bench prints.

================================  ======  ===========
Bench                             Runs    CPU s
================================  ======  ===========
lane                              6       8,075
blocks                            4       2,656
flow (elam_rx and elam_tx)        1       3,278
faults (two blocks runs mostly)   3       about 1,300
logic, slicer_trim, ladder, CTLE  many    about 1,150
================================  ======  ===========

The flow bench started 34 minutes in, once the pool had room, and set the end of the spec
rows at 63 minutes, so the faults that signoff runs after every spec row ended the run at
75 minutes. On a 2-core machine the total alone is about 137 minutes, above CI's 120.
