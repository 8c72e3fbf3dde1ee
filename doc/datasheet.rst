ELAM lane datasheet
===================

ELAM carries 2 GBd PAM4 (4 Gb/s) on each single-ended, ground-referenced lane of an
organic package, with a forwarded 1 GHz clock for every 16 lanes. The transmitter is a
source-series-terminated driver of six 300 ohm units on the transmit die's supply vddtx.
The receiver terminates the line with 50 ohm to VSS and compares it with a reference
taken from the forwarded clock's common mode, so the levels and the reference move
together with vddtx.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (receiver)
     - vddtx (transmitter)
     - Temperature
     - rppd and cap_cmim
   * - typical
     - tt
     - 1.20 V
     - 1.20 V
     - 25 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 1.14 V
     - 125 C
     - wcs
   * - slow_cold
     - ss
     - 1.14 V
     - 1.26 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 1.26 V
     - -40 C
     - bcs

Signalling
----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Symbol rate
     - 2 GBd, PAM4, level = 2 MSB + LSB (binary coded in the analog path)
   * - Line levels into 50 ohm at vddtx 1.2 V
     - 0, 97.3, 195.1, 293.2 mV (``tx_driver``, typical)
   * - Driver output impedance
     - 51.5 to 52.3 ohm at typical, 58.6 to 60.0 ohm at slow (``tx_driver``)
   * - Reference vref
     - common mode of the terminated clock pair, one filter of two 6 kohm rppd and
       1.3 pF a lane
   * - Sampling
     - half rate, three slicers on each of ckA and ckB, thresholds by 8-bit signed
       DAC codes, at the clock crossing plus the slicer's aperture delay (59 to 95 ps on
       the slicer bench's clock driver; under the lane's own slower-edged slicer clock
       the decision comes later at slow_cold)
   * - Training
     - offset trim, phase search over the launch-delay taps, PRBS lock and sign-sign
       threshold adaptation by the receive logic (see the logic reference)
   * - Word
     - 16 bits at 250 MHz, A0 B0 A1 B1 A2 B2 A3 B3 oldest first, MSB first in each
       symbol

Receiver front end ports (``ctle``)
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - terminated line at the pad's core node
   * - vref
     - input
     - reference, the lane's own filter of the clock pair's common mode
   * - outp, outn
     - output
     - differential output to the six slicers, common mode 0.22 to 0.31 V
   * - pk0, pk1
     - input
     - peaking steps, both high in the lane
   * - cal
     - input
     - high opens the series switch and ties the line-side gate to vref for offset trim
   * - vdd, vss
     - supply
     - receiver supply

CTLE layout
-----------

.. image:: img/ctle_layout.png
   :width: 240

The CTLE is drawn on the kit's PCells by ``scripts/ctle_layout.py`` (``make layout``), which
takes every size from ``circuits/ctle.sp`` by instance name. It occupies 23,750 um2
(114.1 by 208.2 um). Devices stand in rows by role, each row inside its own guard
ring (a well tie on vdd around the PMOS rows, a substrate tie on vss around the others).
Each row is wired on Metal2 up to a channel of Metal3 tracks above it, and nets that leave
their channel climb a Metal4 column near their pads. Both pairs and all four tails are
interleaved as ABBA units of 6 to 17 fingers, the NMOS mirror is one line of its devices
in mirrored order, the common-mode sense resistors stand beside the first stage's loads,
and the output sinks sit beside the second stage's loads. The MIM
capacitors sit in a row of their own under the resistors. The picture above is rendered
by ``make layout-png`` from the built GDS.

The kit's DRC deck finds no error and the layout matches the schematic. Its C-only
extraction (``signoff/ctle.toml``) adds 870 fF of wiring capacitance. Every bench of the
lane configuration and every hand run simulate that extraction with its parallel fingers
merged (``make extract``), which gives the same figures as the finger-by-finger netlist.
The ``ctle_ac`` deck drives the CTLE through the pad and termination from a 50 ohm source,
with 85 fF of slicer load on each output. The figures below are its runs on commit 8a9a6cd,
one corner at a time, with the return loss from the ``return_loss`` deck.

.. list-table::
   :header-rows: 1

   * - Figure, extracted CTLE
     - typical
     - slow
     - slow_cold
     - fast
   * - DC gain
     - 1.32
     - 1.24
     - 1.30
     - 1.38
   * - Peaking at 1 GHz (dB)
     - 5.78
     - 5.55
     - 5.72
     - 5.64
   * - Gain peak (GHz)
     - 1.00
     - 0.82
     - 0.85
     - 1.22
   * - Level ratio
     - 0.964
     - 0.957
     - 0.948
     - 0.967
   * - Output common mode (mV)
     - 284
     - 289
     - 209
     - 288
   * - Power (mW)
     - 2.42
     - 2.18
     - 1.49
     - 2.83
   * - Return loss, 10 MHz to 1 GHz (dB)
     - 25.7
     - 21.3
     - 22.0
     - 25.5

Block figures
-------------

Every figure below is printed by the blocks bench at each corner in the sign-off run of
commit 8df967f (2026-12-21), on the drawn CTLE's merged extraction and the other blocks'
transistor schematics with estimated wire loads. At slow_cold the slicer does not resolve
a 1 mV decision within its clock's high time, so its decision time reads that high time
(``slicer_decision_resolved = 0``). The reference's move when the calibration switch closes
(``vref_cal``) is 0.66 to 0.74 mV over the four corners in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - CTLE DC gain
     - 1.32
     - 1.24
     - 1.30
     - 1.38
   * - CTLE peaking at 1 GHz (dB)
     - 5.78
     - 5.55
     - 5.72
     - 5.64
   * - CTLE gain peak (GHz)
     - 1.00
     - 0.82
     - 0.85
     - 1.22
   * - CTLE output common mode (mV)
     - 284
     - 289
     - 209
     - 288
   * - CTLE headroom with the line at 0 V (mV)
     - 187
     - 89
     - 113
     - 189
   * - CTLE level ratio
     - 0.964
     - 0.957
     - 0.948
     - 0.967
   * - CTLE power (mW)
     - 2.42
     - 2.18
     - 1.49
     - 2.83
   * - Return loss, 10 MHz to 1 GHz (dB)
     - 25.7
     - 21.3
     - 22.0
     - 25.5
   * - vref, clock receiver bench (mV)
     - 141
     - 134
     - 149
     - 146
   * - Driver level 1 into 50 ohm (mV)
     - 97
     - 86
     - 98
     - 110
   * - Driver level 3 into 50 ohm (mV)
     - 293
     - 259
     - 295
     - 330
   * - MSB to LSB skew at the pad (ps)
     - -0.1
     - -0.2
     - -0.1
     - -0.1
   * - Serializer errors
     - 0
     - 0
     - 0
     - 0
   * - Threshold DAC range (mV)
     - 373
     - 360
     - 341
     - 391
   * - Largest DAC step (mV)
     - 3.25
     - 3.12
     - 3.09
     - 3.40
   * - DAC monotonic
     - 1
     - 1
     - 1
     - 1
   * - Outer threshold's move with the common mode (mV)
     - 1.30
     - 1.00
     - 1.64
     - 1.55
   * - Slicer aperture delay (ps)
     - 81.3
     - 88.8
     - 98.1
     - 66.1
   * - Slicer aperture delay at code -45 (ps)
     - 85.8
     - 107.5
     - 125.2
     - 69.2
   * - Slicer decision memory (mV)
     - 0.50
     - 1.25
     - 0.44
     - 0.12
   * - Slicer 1 mV decision time (ps)
     - 312
     - 435
     - 496
     - 228
   * - Slicer kickback (mV)
     - 0.24
     - 0.24
     - 0.30
     - 0.35
   * - Clock insertion delay, pads to slicer clock (ps)
     - 371
     - 410
     - 428
     - 343
   * - Clock start-up from a dead clock (cycles)
     - 1
     - 2
     - 2
     - 1
   * - Clock path share a lane (mW)
     - 2.42
     - 2.14
     - 1.80
     - 2.68
   * - Launch delay step, largest (ps)
     - 64.1
     - 98.2
     - 68.4
     - 49.4
   * - Launch delay range (ps)
     - 947
     - 1316
     - 1002
     - 695
   * - Transmit clock skew at tap 0 (ps)
     - -39.2
     - 157.4
     - 7.0
     - -181.7

Lane results
------------

Each lane run carries 127 PAM4 symbols after 30 ns of start-up, 396 bits simulated, with the
tap and codes that the logic found on the model of its corner and both neighbours switching
on the victim's edges. The runs are the lane benches of the sign-off run of commit 8df967f.

.. list-table::
   :header-rows: 1

   * - Corner
     - Symbol errors
     - Smallest inner eye (mV)
     - Sampling offset (ps)
     - Energy (pJ/bit)
   * - typical
     - 0
     - 51.7
     - -13.8
     - 4.72
   * - slow
     - 0
     - 53.4
     - -24.1
     - 3.92
   * - slow_cold
     - 0
     - 58.4
     - -20.8
     - 4.24
   * - fast
     - 0
     - 54.2
     - -39.3
     - 5.68
   * - slow, 60 mVpp
     - 1
     - 56.3
     - -27.6
     - 3.93
   * - slow_cold, 60 mVpp
     - 0
     - 62.4
     - -26.1
     - 4.24

The eyes are read at each slicer's clock crossing plus the aperture delay from the slicer
benches, whose clock driver has faster edges than the lane's slicer clock. At slow_cold the
lane's slower clock edges delay the decision, and the eye at the instant the slicers decide
is smaller than the figure given, most of all with the supply ripple.
The energy counts all supply energy of the lane, driver to decoded word, with a sixteenth
of the forwarded clock path, over the bits compared. The error at slow with the supply noise
is slicer b2's own decision.

Drift after training
--------------------

The launch delay is CMOS delay on the transmit die that nothing on the data side matches, so
the sampling point moves with temperature and vddtx after training. ``make
train-cold-run-hot`` trains on the model at ss, 1.14 V on both dies and -40 C, runs the
transistor lane at 125 C with that tap and those codes, and does the reverse (both runs on
commit 0ca9e20).

.. list-table::
   :header-rows: 1

   * - Trained at
     - Run at
     - Tap (own corner's)
     - Symbol errors
     - Smallest inner eye (mV)
     - Sampling offset (ps)
   * - -40 C
     - 125 C
     - 5 (5)
     - 2
     - 50.0
     - -40.4
   * - 125 C
     - -40 C
     - 5 (5)
     - 0
     - 63.9
     - -11.4

Both corners train to the same tap of the sixteen, whose steps of 65 to 98 ps are coarser
than the drift. With that tap the sampling point sits 40.4 ps before the eye centre at 125 C
and 11.4 ps before it at -40 C, a drift of about 0.18 ps per degree. The two codes by which
the cold training places the lowest thresholds lower cost one more symbol at 125 C, where
the lowest slicers are already marginal (see the lane results). At slow_cold the clock
against the data at the transmit pads moves by 155 ps between vddtx 1.26 and 1.14 V at tap 0
(``tx_skew``), about 13 ps for each 10 mV of vddtx. Training should be repeated after the
die temperature has moved by more than 50 degrees or vddtx by more than 10 mV, which keeps
the drift under about 13 ps of the 40 ps sampling budget.

Routed logic
------------

Both logic parts go through the kit's stock OpenROAD flow (``make flow``, the ``flow`` bench)
with 5 % of derate on every cell and net delay, repaired and timed at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, which lie outside the
specification's supply range on both sides. The register clock is asynchronous to both word
clocks, and every crossing is bounded in the constraints under ``flow/``. Power is the
flow's estimate at each corner with PRBS on the symbol inputs (half of their bits change
each word) and 0.1 changes a cycle on the other inputs. The figures are those of the
sign-off run of commit d1725d6 on two threads.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Cell area (um2)
     - Die area (um2)
     - Setup slack, slow / fast (ns)
     - Hold slack, slow / fast (ns)
     - Power, slow / fast (mW)
   * - ``elam_rx``
     - 19,486
     - 322,042
     - 653,842
     - 0.051 / 1.089
     - 0.202 / 0.097
     - 49.6 / 76.2
   * - ``elam_tx``
     - 2,385
     - 38,708
     - 77,090
     - 1.276 / 2.255
     - 0.129 / 0.050
     - 7.4 / 11.4

Both parts route with no violation. The cell counts include the flow's own buffers and
clock tree and leave out the fillers. The receive part's worst set-up path at the slow
corner runs from a symbol input, 2 ns after the word clock as the demultiplexer delivers it,
through a lane checker's lock count. The receive logic serves all sixteen lanes, so its share of a lane's energy is
1/16 of its power.

Models
------

The model and its IBIS-AMI receiver (``ami/elam_rx.ami``, ``ami/elam_rx.ibs`` and the shared
object built by ``make -C ami``) are described in the model reference, with the noise,
jitter, crosstalk and lane spread that the statistical eye assumes. The shipped
``elam_rx.ami`` holds the nominal table's values, not a corner's fit, and does not meet
the specification's row of AMI inner eye within 20 % of the transistors'.
