Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults they could show.
A second set of cases came later from reading the plan against the specification.
The table gives each failing case, its severity, the fix, and the test or run that
covers it. Where that test is not built yet, the case stands on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 7-bit threshold DAC of +/-180 mV clipped the upper threshold at slow_cold
       (vddtx 1.26 V, vdd 1.14 V), where level 3 sits near 236 to 260 mV at the
       slicers, so the threshold landed about 40 mV low.
     - blocks the lane at slow_cold
     - 8-bit signed DAC of at least +/-300 mV with steps of at most 4 mV at every
       corner.
     - ``blocks`` prints ``dac_range_mv`` and ``dac_step_mv`` at every corner;
       ``lane`` prints each threshold's placement error.
   * - R2
     - The calibration switch tied the terminated pad to vref, which pulled the
       filtered vref down and left it settling for about 500 ns.
     - blocks the lane on silicon
     - A series switch from the pad to the line-side gate opens during trim and a
       shunt switch ties the gate to vref behind it.
     - ``vref_cal`` (in ``blocks``) switches cal with the real vref_gen and prints
       ``vref_disturbance_mv``; ``return_loss`` includes the series switch.
   * - R3
     - The sampling point drifted with the two dies' supplies and with receiver
       supply noise, by more than the 40 ps either side of the eye centre over which
       the eye stays above 35 mV.
     - costs a row
     - One differential stage compares clkp with clkn. The eye is measured at each
       slicer's own clock edges.
     - ``lane`` prints ``sampling_offset_ps`` and the eye at the clock edges;
       ``eye_supply_noise`` and ``prbs_supply_noise`` rows.
   * - R4
     - One divider served both demultiplexer phases, so where the race flipped one
       phase moved by a symbol and the word read s2 s1 s4 s3.
     - blocks the lane at any corner where it flips
     - Each demux4 retimes ck2 and ck4 through a latch on its own phase clock.
     - ``demux4`` bench at every corner; ``lane`` compares every symbol in order.
   * - R5
     - Training stopped at the first failed slicer and its time-outs counted on a
       clock that dies with the forwarded clock.
     - blocks good lanes
     - Per-lane status, training continues past a failure, time-outs on the
       register clock.
     - logic bench (not built yet, pending).
   * - R6
     - vref came from the receiver supply while the levels follow vddtx, so every
       level sat 18 to 23 mV off at slow_cold.
     - costs prbs_corners at slow_cold
     - vref is the filtered common mode of the terminated forwarded-clock pair.
     - ``vref_cal`` prints ``vref_offset_mv``; ``lane`` prints each threshold's
       placement error.
   * - R7
     - The MSB tree drove two predrivers and the LSB tree one, so the MSB edge lagged
       and 1 to 2 transitions passed through level 0 or 3.
     - costs margin
     - A dummy predriver input on the LSB net.
     - ``tx_driver`` prints ``msb_lsb_skew_ps`` and the 1 to 2 transition range.
