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
     - 0, 98.5, 197.5, 296.8 mV (``tx_driver``, typical)
   * - Driver output impedance
     - 50.3 to 51.0 ohm at typical, 57.5 to 58.9 ohm at slow (``tx_driver``)
   * - Reference vref
     - common mode of the terminated clock pair, one filter of two 6 kohm rppd and
       1.3 pF a lane
   * - Sampling
     - half rate, three slicers on each of ckA and ckB, thresholds by 8-bit signed
       DAC codes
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
     - differential output to the six slicers, common mode 0.24 to 0.33 V
   * - pk0, pk1
     - input
     - peaking steps, both high in the lane
   * - cal
     - input
     - high opens the series switch and ties the line-side gate to vref for offset trim
   * - vdd, vss
     - supply
     - receiver supply

Block figures
-------------

Every figure below is from the ``blocks`` bench of the sign-off run of commit 258a9f1 in a
fresh clone (2026-12-20), on transistor schematics with estimated wire loads. The slicer's
decision time at 1 mV is not printed at any corner, because the slicer does not resolve
1 mV within the cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - CTLE DC gain
     - 1.03
     - 0.98
     - 1.07
     - 1.05
   * - CTLE peaking at 1 GHz (dB)
     - 6.59
     - 5.24
     - 6.39
     - 7.46
   * - CTLE output common mode (mV)
     - 286
     - 260
     - 236
     - 326
   * - Return loss, 10 MHz to 1 GHz (dB)
     - 26.4
     - 21.7
     - 22.5
     - 25.6
   * - vref (mV)
     - 147.8
     - 147.6
     - 161.6
     - 147.3
   * - vref move when cal switches (mV)
     - 0.67
     - 0.64
     - 0.71
     - 0.73
   * - Driver level 1 into 50 ohm (mV)
     - 97.3
     - 85.8
     - 97.8
     - 110.2
   * - Driver level 3 into 50 ohm (mV)
     - 293.2
     - 259.5
     - 295.3
     - 330.3
   * - MSB to LSB skew at the pad (ps)
     - -0.13
     - -0.23
     - -0.09
     - -0.10
   * - Serializer errors
     - 0
     - 0
     - 0
     - 0
   * - Threshold DAC range (mV)
     - 369
     - 369
     - 372
     - 373
   * - Largest DAC step measured (mV)
     - 2.99
     - 3.68
     - 5.97
     - 3.02
   * - DAC monotonic
     - 1
     - 1
     - 0
     - 1
   * - Slicer kickback (mV)
     - 0.05
     - 0.10
     - 0.11
     - 0.02
   * - Clock insertion delay (ps)
     - 563
     - 809
     - 903
     - 402
   * - Clock delay step, largest (ps)
     - 64
     - 98
     - 69
     - 51
   * - Clock delay range (ps)
     - 947
     - 1316
     - 1002
     - 695
   * - Demultiplexer errors
     - 0
     - 0
     - 0
     - 0
   * - Channel loss at 1 GHz (dB)
     - 7.25
     - 7.25
     - 7.25
     - 7.25
   * - Channel FEXT at 1 GHz (dB)
     - -29.54
     - -29.54
     - -29.54
     - -29.54
