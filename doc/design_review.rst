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
   * - S1
     - Each lane's dividers followed its own clock buffer while the logic takes all
       16 lanes on one word clock. Released near a clock edge, one lane counts the
       edge and another the next, so their words change 1 to 3 ns apart for good.
     - corrupts words on some resets
     - On the receiver one divider pair, on the clock supply shared by the sixteen
       lanes, makes ck2 and ck4 for every lane, and each lane's demux4 retimes them
       on its own phase clock. The transmitter's dividers are still in each lane's
       ``tx_data``.
     - A two-lane reset test is not built yet (pending), nor the move of the
       transmit dividers.
   * - S2
     - A vref node shared by 16 CTLEs couples them: fifteen lanes rising together
       kick it by over 30 mV, while the bench with one lane shows 2.5 mV.
     - lane errs on real traffic
     - Every lane has its own vref_gen (two rppd and a cap_cmim) from the clock
       pair, and the forwarded clock's termination carries all sixteen.
     - ``rx_clock`` holds the sixteen vref_gen on the clock pair in every lane run
       and in ``vref_cal``. The other lanes' CTLEs with switching data are not in
       the bench (pending).
   * - S3
     - D sits on the transmit die and tracks its process, while it must match
       delays on the receive die. A slow transmitter with a fast receiver samples
       about 45 ps early, with no adjustment.
     - costs a row
     - The forwarded clock passes a 16-tap delay line (``clk_delay``) whose tap is
       a static setting, chosen by an eye scan in place of training. The receiver's
       clock insertion delay came out at 560 ps, far over the 150 ps budget, so
       the tap also carries the whole clock-path delay.
     - ``clk_delay`` bench at every corner; ``lane`` prints ``clock_tap`` and
       ``sampling_offset_ps``. A lane run with the opposite corner on each die is
       not built yet (pending).
